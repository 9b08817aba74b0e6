Design failures
===============

Each entry is a failure met while building the circuit, with its cause and
the fix that went in.

Band mirrors off by a factor of two
-----------------------------------

The first bias_gen scaled its outputs by device width (for example a single
24 um PMOS for the 1.5 times band current into the transconductor). At tt the
transconductor tail got 32 uA where 58 uA was intended, and the sunk band
current was 30% high. The wide single-finger devices and the band segments
of other widths did not track the 4 um diode, and each segment had a switch
in its drain stack that the diode lacked. The mirrors now use unit devices
(2/1 um PMOS, 0.5/2 um NMOS) multiplied by a count, and the reference diode
has the same series switch as the segments. The ratios between outputs then
held within 2%, but the gain from the 10 uA input to the outputs still moved
from +3% at ss_cold to +31% at ff_hot. The unit NMOS runs at 0.25 uA, deep in
weak inversion, where the 0.3 V between the diode's drain and the segments'
drains changes the current that much. Every NMOS branch is now cascoded at
the same density from one long bias diode. In a DC run of bias_gen alone
(outputs held at their working voltages) the band current in the 400 MHz band
was 72.9, 69.3 and 75.9 uA at tt, ss_cold and ff_hot against 70 uA.

Wide single-finger devices
--------------------------

The same cause showed in the loop blocks: in the kit models a PMOS of
25/0.5 um drawn as one finger carried about 5 uA where five fingers of 5 um
carried 24 uA, and a 20 um NMOS finger was superlinear (57 uA against 30 uA
for five 4 um fingers). Every mirror in the detector, guard and integrator
therefore sets ``ng`` so that all its devices share one finger width, and
bias_gen uses unit devices with a count.

Detector with switched tails
----------------------------

The first phase_detector switched its tails off outside the window. The
tail and pair nodes then floated between windows, and on the next opening
they gave charge of the wrong sign, or almost no gain near lock. The tails
and two dummy halves now run all the time, and the window (a NAND3 of pre,
post and enable) steers the pair currents either through the cascodes into
the summing nodes or into a dump cascode. The falling edges of S and E no
longer reach the summing nodes. The cost is power: the detector draws
113 uW at tt against the 0.1 mW planned for it.

Bias that waited on itself
--------------------------

The cascoded bias_gen first took its cascode bias from the integrator's own
PMOS mirror, which only conducts once the cascodes do, so at ss_cold it never
started within 30 ns of a supply ramp, and the input node, loaded by 150 unit
gates of 0.5/2 um, took over 20 ns to charge from the 10 uA input. The cascode
bias now comes from an uncascoded branch of the input diode, the units are
0.3/0.5 um NMOS and 0.5/0.5 um PMOS, and the reference diode has no device in
series, so the pin always has a path to ground. In a transient of bias_gen
alone after a 2 ns ramp of the supply and the input current, the band current
reached 97% of its final value at 12 ns at tt, 98% at 10 ns at ff_hot and 52%
at 12 ns at ss_cold (fully settled at 20 ns). An ideal input current that
does not ramp with the supply gave a meaningless operating point (the pin at
5.3 V with the supply at zero), so the benches ramp it with the supply.

Detector without current for 40 ns after enable
-----------------------------------------------

In the first whole-loop run at tt and 400 MHz the line sat 136 ps short for
ten periods after enable while the control hardly moved. The detector's pair
drains sat at 20 to 50 mV: its cascode bias was still charging 40 ns after
the supply ramp, because each bias node carried a 55 to 100 fF holding
capacitor fed by 2 to 5 uA, one after another (vbn, then vbp, then the
cascode gates). The holding capacitors are now 25 fF on vbn and vbp and 14 fF
on the cascode gates. The stability rows stayed met (detector common-mode
margin 71 degrees at ff_hot).

Loop gain six times higher in the low band
------------------------------------------

With the detector current scaled in proportion to the band frequency, the
loop locked at 400 MHz but limit-cycled at 200 MHz, with the control swinging
by 0.3 V. The line's delay per control volt (KDL) was 4.2 ns/V at 400 MHz and
about 23 ns/V at 200 MHz at tt, since the delay goes as 1/I and the fixed
degeneration of the transconductor gives a current step per volt that does
not scale with the band. The loop gain (In + Ip) KDL / Cint was therefore
about 1.2 at 200 MHz. bias_gen now gives the detector its own segments that
fall as the square of the band frequency (2.8, 1.3, 0.65 and 0.39 uA into
ipd at tt for the 400, 280, 200 and 150 MHz bands), which puts the loop gain
near 0.2 in both bands.

Guard limit cycle
-----------------

From either control rail the guard slewed the control by about 90 mV a
period, and near lock that moved the line by 0.13 T a period. The line
answers the control about two periods late (the starve bias poles are near
60 to 80 MHz, and the guard decides once a period), so the control
overshot the detector's window and the guard then drove it back from the
other flag, a limit cycle of about 13 periods. The guard current now comes
from the detector's segments at about a quarter of its former value
(1.6 uA into iguard at tt in the 400 MHz band).

200 MHz from the fast control rail
----------------------------------

At tt the line's delay at the fast rail of the 200 MHz band is only 0.41 T,
and the delay per control volt is about five times larger near lock than near
that rail, so a guard current that crosses the range quickly overshoots the
detector's window near lock. Three guard settings were run, each from both
rails and from reset at 200 MHz (lock bench, tt, 60 periods):

1. Guard current proportional to the band frequency (5.8 uA at 400 MHz,
   2.5 uA at 200 MHz): limit cycle, the control swinging by 0.3 V, D/T
   between 0.73 and 1.23 from every start.
2. Guard current falling as the square of the band frequency (1.6 uA at
   400 MHz, 0.32 uA at 200 MHz): locked from reset (3.0 ps) and from the slow
   rail (D/T 0.9967, 31 ps), but from the fast rail D/T was still 1.13 at the
   end of the run.
3. Half of each (1.6 uA at 400 MHz, 0.52 uA at 200 MHz), which stays in the
   design: from reset 2.9 ps and 148 ns, from the slow rail D/T 0.998 and
   16.7 ps, from the fast rail D/T 1.046 at the end of the run.

The fast-rail start at 200 MHz therefore still misses lock_range at tt. A
guard whose slew follows the line's local gain (for example a current that
scales with the starve current) is the next step; it is not built.

Wiring of the first drawn array
-------------------------------

The first cut of the drawn delay line passed DRC and LVS, but its extraction
put 15.4 to 15.5 fF of wiring on every cell output (17 fF at the fold), where
the schematic had estimated 1 fF beside about 6 fF of gate load, and 197 and
265 fF on vbn and vbp. Each output ran about 50 um of Metal2 stubs across a
routing channel between each half-cell's PMOS and NMOS rows, plus two column
pitches of Metal3, and gate and drain stubs that swing against each other ran
side by side. With the first cut's tracks at minimum spacing the outputs had
carried 24 fF. At a fixed starve current the extracted line's step was 125 ps
against 72 ps for the schematic at tt, so the loop could not be signed off on
it. A redraw with short connections from each output to the next two cells
and its tap buffer followed, and was not kept (see "Compact array without the
kit's PCells" below).

Corner spread of the delay cell
-------------------------------

At a fixed control the first cell's line was 1.90 times slower at ss_cold than
at ff_hot (tuning run TUNE-0), while one corner's tuning range was only about
2 to 1, so no band current could centre all three corners. Chains of the line
cell with a fixed bias current were run at the three corners for a series of
resizes (wider PMOS starve devices, longer NMOS starve and main switches,
narrower or wider feedforward devices, lighter keepers). At the current that
gives a 78 ps step at tt, their ss_cold to ff_hot spread ran from 1.38 to 1.72,
against 1.50 for the first cell in the same chain. One of them (PMOS
starve devices doubled to 18 um, NMOS main switch at 0.25 um and NMOS starve
device at 0.3 um) was combined with a new band plan and a translinear
transconductor whose full-steering voltage follows the integrator's swing. In
the tuning bench its line spread by 1.63 at zero control, its lock point sat at
60% of the swing at ss_cold and near 75% at ff_hot, and its delay per control
volt at lock differed by a factor of 6.5 between tt and ss_cold. With the
present detector and guard, one lock run at tt from reset at 400 MHz then
settled at D/T 1.0045 with 32.6 ps of error, 12 mV of ripple and 19.6% of
overshoot, against 4.2 ps and 0.26 mV for the first cell, and each lock run
cost 669 s of CPU against 317 to 468 s. Both the cell and the loop currents
had to change together, so the resized cell went into the product only with
the acquisition changes (detector and guard currents copied from vbn, the
short latch reset, the new guard taps); the README's lock table gives the
loop's figures with both.

Compact array without the kit's PCells
--------------------------------------

A redraw of the array that draws its own transistors, stacks the starve
PMOS fingers in two rows and runs each output on one Metal2 and one Metal4
track brought a cell output's wiring from 15.5 to 5.7 fF and the area from
17,249 to 6,402 um2, with DRC and LVS clean and the same step spread. It was
drawn for the resized cell above, and with the first cell's sizes it stops
because the fold cell leaves no room for its drops. It also does not place the
kit's PCells, which the specification asks for. The product keeps the PCell
array until the cell is settled.

Common-mode trim on a diode that fed both tails
-----------------------------------------------

When the detector's currents were changed to copies of the vbn diode, the
first cut fed its PMOS tail and, through a second mirror, its NMOS tail from
one PMOS diode, and the common-mode trim still drew from and fed that diode.
The trim then moved In and Ip together, so it could not move the summing
nodes' common mode. This was found by reading the netlist while the stability
bench was brought up to the new ports, before any run. Fix: the PMOS tail has
a diode of its own (pp), fed by a matched copy of vbn, and only that diode
takes the trim. The stability bench holds pp for its open-loop run and now
takes vbn from the real starve bias and bias generator.

Auxiliary-tap loads left behind in the line-step bench
------------------------------------------------------

After the guard's taps moved from 11 and 19 to 11, 16 and 25, the drawn line
failed its step_spread row (0.118 to 0.122 LSB against 0.1): tap 16 and tap
25 crossed about 10 ps late and tap 19 10 ps early. The line-step bench still
gave tap 19 the shorter selector route that stands for an auxiliary buffer's
gate, and gave it to neither tap 16 nor tap 25. With the bench's loads on the
new taps the row reads 0.078, 0.073 and 0.093 LSB at tt, ss_cold and ff_hot.
The layout script and the netlist generator now take the line's order and
taps from one file, scripts/line_plan.py.

Line delay paired by count
--------------------------

The lock figures paired the k-th S edge after enable with the k-th E edge
after it. In a ss_cold run at 400 MHz the line had passed one E edge whose S
edge came before enable, so a line about 2% longer than the period was read
as 0.022 periods. The figures now follow each S edge down the line through
taps 11, 16 and 25 to its own E edge, which holds for any line shorter than
2.6 periods; the DNL search follows it through tap 16. A unit test keeps the
case.

Unstarved delay of the resized cell
-----------------------------------

A least-squares fit of the nine points of each tuning run of the resized cell
(TUNE-1, 400 MHz band) to D = a + b/I, with I the vbn diode current, holds
within 3.3%, 4.4% and 2.7% at tt, ss_cold and ff_hot. The starved part b is
nearly the same at every corner (122,000 to 139,000 ps uA), but the unstarved
part a is 1,240 ps at tt, 1,740 ps at ss_cold and 1,010 ps at ff_hot, that is
50%, 70% and 40% of the 2.5 ns period. At ss_cold the line therefore reaches only 0.969 T at the
fast end of the control (237 uA), and at ff_hot it reaches 1.134 T at the slow
end in the held-control bench and about 0.99 T in the loop, where the
integrator's output common mode sits 88 mV above vdd/2 and the line runs
about 9% faster than in the held-control bench at the same differential
control. Neither corner can then lock at 400 MHz with the margins that the
band plan asks for, and at ss_cold the lock point lies where the
transconductor is nearly flat, so the loop gain there is about a tenth of the
typical one. Moving band current cannot help, because the fast end at
ss_cold is set by a, not by current. The next cell has to lower a at ss_cold,
for example with a shorter stack than the three series NMOS devices that share
1.08 V with vbn, before the 400 MHz lock rows can close at the corners.

400 MHz lock at ss_cold and ff_hot: three attempts
--------------------------------------------------

The lock rows at 400 MHz are unmet at ss_cold and ff_hot after three recorded
attempts, and stay on the open-items list with their best figures:

1. First build (run CI-2): harmonic lock from the slow rail at ss_cold (D/T
   1.828), and D/T 1.016 to 1.100 at ff_hot from every start, with the lock
   point on the flat end of the transconductor.
2. Resized cell with the translinear transconductor, the per-band plan and
   the acquisition changes (lock runs LOCK-1): no harmonic lock at any
   corner, but at ss_cold the line reaches only 0.966 T from the fast rail
   and creeps from 1.04 T toward T from reset and from the slow rail with
   about a tenth of the typical loop gain; at ff_hot every start ends at
   0.988 to 0.993 T with the integrator at the end of its swing.
3. 50% more transconductor tail current in the 400 MHz band and a third less
   degeneration (tuning runs TUNE-2, not in the product): the ss_cold fast end
   moved only from 0.969 to 0.929 T, because the cell's unstarved delay sets
   it, and the ff_hot slow end moved from 1.134 to 1.072 T, the wrong way.

The cause is the unstarved delay described in the entry above; the next step
is a cell with a shorter NMOS stack, not more current.

Reference gap before lock
-------------------------

The first gap run stopped the reference at period 35, but at tt and 400 MHz the
loop locks from reset at about period 45, so the run read 29.5 ps after the
restart and the reference_gap row failed on the unfinished lock rather than on
the gap. A repeat with vbn and vbp saved showed that they drift by about 4 mV
while the line is idle. Fix: the gap starts at period 55; the first error after
the restart is then -30 ps and the last ten stay within 7.5 ps.

Detector window cut on the early side
-------------------------------------

From the slow rail at tt and 400 MHz the loop overshot to an error of about
-240 ps and then took some 35 periods to come back, which left 40 ps of error
at the end of the run (runs CI-3 and CI-4). A repeat with the guard's armed
node and the detector's window saved (run ARM-1) showed why: S came 610 ps
after the reference edge, the window was armed 275 ps after it through the
dead-line flip-flop, and the detector's window gate opened 521 ps after it. An
E edge that came 230 ps before S therefore reached the detector only 90 ps
before S, so the early side of the detector saturated at about one step while
the late side reached four. Fix: the reference level arms the window directly,
alongside the flip-flop that holds it after the reference falls. The same
start then recovered from its overshoot at about twice the rate, and its error
at the end fell from 40 to 17.5 ps (run ARM-2). The gap run still met its row
(7.7 ps), because a stopped reference is low. In run CI-8 the change also moved
the unlocked 400 MHz corners: the function row at ss_cold went from 0.487 to
0.541 LSB, and the overshoot at ff_hot from the slow rail from 19.1% to 28.4%,
while the 200 MHz errors from the rails at ss_cold and from the slow rail at
ff_hot fell by 1.1 to 8.8 ps and the ss_cold start from reset stayed at 15.5 ps.
The product keeps the change, because the cut window was a defect of the
detector at every corner.

Summing-node common mode after an early enable
----------------------------------------------

At 400 MHz the lock bench raises enable 12.5 ns after the supply ramp, and the
summing nodes' common mode then falls by about 345 mV at tt and ss_cold. A
repeat with the integrator's nodes saved (run SUM-0) showed the cause: the
integrator's own bias and the band current are still rising at 12.5 ns (the
line's vbn reaches its final value only at about 25 ns), so the
common-mode amplifier cannot hold the outputs when enable lets the output
branches go, and the summing nodes follow the outputs through the
capacitors. Three changes were tried, and none went into the product:

1. A start-up count of six reference edges before the loop runs, with the OTA
   kept running through reset (run SUM-1): 134 mV at tt and 165 mV at ss_cold
   at 400 MHz, and 98 mV at tt and 200 MHz against 76 mV before. The held
   summing nodes were pulled by the OTA's unbalanced common-mode current while
   its bias rose, and its common-mode loop saw no error through the closed
   reset switches.
2. A unity-gain reset, the capacitors shorted with no held reference, so the
   common-mode loop stays closed through reset (run SUM-2): 505 mV at tt,
   because before its bias is up the OTA holds nothing.
3. A start-up kick in bias_gen, a PMOS that adds about 40 uA to the input node
   until a copy of the input current outruns a weak pull-up (runs SUM-3, at
   400 MHz from reset): 248 mV at tt, 322 mV at ss_cold and 113 mV at ff_hot.
   The input node then settles within a few ns, but the integrator's own bias
   chain and the floated output branches still let the common mode fall by
   0.25 V at enable, and the first line period after enable still ran long
   (+663 ps against -492 ps a few periods later), so the overshoot figure
   against the first error rose from 20% to 74%.

With the start-up count the first error after enable was that of a settled
line (-503 ps at tt and 400 MHz), and the loop still overshot by 20%, so the
overshoot from reset is the loop's own and not a trace of the supply ramp.
The row stays open after these three attempts. The next step is to hold the
integrator's output branches at their working levels through reset rather than
float them, together with the kick.

Loop gain against the lag of the tuning chain
---------------------------------------------

From the decay of the error in the lock runs, the loop gain is about 0.13 at
tt and 400 MHz, but only about 0.07 at ss_cold and 0.055 at ff_hot in the
200 MHz band, so those starts were still converging after 60 periods (12.7 to
26.7 ps in run CI-4). Raising the gain was tried three times, each with the
window fix above and with the guard current scaled so that the guard's step
per period stayed the same:

1. Integrating capacitors of 0.35 pF instead of 0.5 pF (runs GAIN-1): tt at
   400 MHz from the slow rail ended at 6.0 ps against 17.5 ps at 0.5 pF, but
   from reset the loop rang (120 ps, then -17 ps) and ended at 13.2 ps with
   2.1 mV of ripple, against 7.2 ps.
2. 0.42 pF (runs GAIN-2): tt at 400 MHz from reset 11.2 ps, from the slow rail
   4.3 ps.
3. 0.35 pF with the fine mirror in starve_bias at 0.25 um instead of 0.5 um
   (runs GAIN-3): the overshoot at tt and 400 MHz from reset grew to 30%.

These runs took their 200 MHz starts at a maximum step of T/80 (62.5 ps),
which a later comparison at T/125 showed to move the 200 MHz error by 3 to
29 ps (runs STEP-3), so only their 400 MHz figures are compared here. The
0.35 pF circuit of GAIN-1 was then run in the 200 MHz band at T/125 (runs
GAIN-4): ss_cold ended at 8.9 to 9.3 ps from every start (11.0 to 15.5 ps at
0.5 pF in run CI-8), tt from reset at 5.4 ps, but ff_hot ended at 11.3 ps from
the slow rail and rang from the fast rail, ending at 24.7 ps with 8.8 mV of
ripple (5.2 ps and 3.3 mV at 0.5 pF).

An AC run of the tuning chain at tt in the 400 MHz band (run AC-1, the
control differential at its lock value) shows why: vbn already lags the
control by 26 degrees at 10.8 MHz, near the loop's crossing, and the fine
current by 17 degrees at 13.7 MHz while its magnitude is still flat, so most
of the lag comes from the transconductor's translinear stage rather than
from the line's gate load on vbn. The plan asks for every pole of the loop
above 100 MHz; with this lag, no single capacitor value meets both the
typical 400 MHz start and its slow-rail start. The product keeps 0.5 pF,
the static_phase_error, control_ripple and lock_time rows stay open with
their best figures, and the next step is a faster transconductor before the
gain is raised.

Loop judged on a line faster than its drawing
---------------------------------------------

The loop's benches simulate the schematic line, which estimates 1 fF of wiring
on each cell output (``CELL_WIRE_FF`` in scripts/gen_delay_line.py). The PCell
array that was drawn again for the resized cell carries many times that on
every cell output, about as much as the first drawn array, and it was judged
only alone, at fixed starve currents, against its own mean step. No bench put
the drawn wiring into the loop, so every loop figure came from a line that is
faster than the chip.

A review run of the whole macro with the drawn array extracted (capacitance
only) and every other block as its schematic showed the loop failing on the
drawn line. With the control fully steered to the fast end, the line is longer
than one period in the 400 and 200 MHz bands at tt and at ss_cold, and in the
150 MHz band at tt. At tt and 400 MHz the closed loop stays at its fast rail,
the pulse edges miss 0.5 LSB with edges missing, and the power exceeds 6 mW.
No control gives D = T at tt in the DNL bench, and at ff_hot the step from
phase 31 to the next phase 0 takes the DNL above 0.5 LSB. The same run with
the schematic line gave the README's figures, so the line is what differs.

The long step into phase 0 at ff_hot has a second cause in the netlists. The
schematic hangs a stand-in for the selector inputs on the tap of cell -1,
from which S is buffered, while the drawing has only its wiring there, and
tap 31, from which E is buffered, also drives both selectors. The two taps
that the loop aligns therefore carry unequal loads on the drawn line.

No fix is in the product yet. The schematic's wire loads have to come from
the extraction of the drawing, the cell and the drawing have to let the line
reach one period at every corner with that wiring, and the S and E taps have
to carry equal loads. Until then the loop's rows on the drawn line stand open
under extracted_line_in_loop.
