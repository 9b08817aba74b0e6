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
it. The array is redrawn with short connections from each output to the next
two cells and its tap buffer.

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
have to change together, so the resized cell is not in the product yet.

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
