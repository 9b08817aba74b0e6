# doublet-phase

doublet-phase is a hard analog macro for IHP SG13G2 that places the rising and the falling
edge of a time-of-flight illumination pulse on any of 32 phases of a reference clock. The
specified range is 200 to 400 MHz, and 150 MHz is a stretch band. A line of 32 current-starved
differential delay cells is locked to one reference period by a current-steering phase
detector and a fully differential integrator. Two 32:1 binary-tree selectors pick the start and
end taps, and an edge combiner forms the differential pulse. One phase step (1 LSB) is T/32:
78 ps at 400 MHz and 156 ps at 200 MHz. Which bands lock at every corner is stated under
Results.

The circuit follows the pulse-position modulator of "A RF Pulse-Width and Pulse-Position
Modulator IC in 28 nm FDSOI CMOS" (Grözing et al., IEEE NORCAS 2018), sections II and III.
That design tuned its line with the NMOS back gate. SG13G2 is bulk CMOS, so the back gate is
gone: fine tuning is a second starve current from a transconductor, and a 2-bit range pin sets
a fixed band current. The tuning range of a band is therefore set by how far the fine current
can move the starve current (by bias_gen's mirror ratios, the 400 MHz band's 132 uA
transconductor tail is about 26 times its 5 uA band current), not by a back-gate voltage span,
and the line's delay per control volt grows steeply toward the slow end of each band.

## Block diagram

```
ref ─► ref_receiver ─► delay_line: 3 pre-cursor, 32 main, 5 post-cursor cells, tap buffers
        ▲ duty latch          │ phi0..phi31            │ S  pre  E  post      │ phi11 16 25
        └── reset tap ◄───────┤                        ▼                      ▼
   phase_selector (start) ─┐  │               phase_detector ─► integrator ◄─ range_guard
   phase_selector (end)  ──┴► edge_combiner ─► pulse_p/n           │ ctrl_p/n
width, centre ─► pulse_map ─► start, end                           ▼
iref ─► bias_gen ─► band current ─► starve_bias ◄─ fine current ◄─ transconductor
                                       │ vbn, vbp to every cell
```

## Results

Unless a paragraph names another run, every figure below comes from run CI-8: `.ci/run` on a
clean clone of commit caaa26b (2026-12-20), which runs `make test` and so `signoff run` on
both configurations, and ended with exit 0 (SIGNOFF PASS for the drawn line, SIGNOFF OPEN for
the whole circuit). Every figure is from the schematic with estimated wire loads, except the
drawn line's own row, which is judged on its extraction. The circuit is the resized cell with
the translinear transconductor and per-band bias plan, the two-inverter latch reset from
cell 4, the guard taps 11, 16 and 25, detector and guard currents copied from vbn, and the
detector window armed from the reference level. Run CI-7 (commit 895e6eb) was the same
circuit with a maximum step of T/80 in every band; its 400 MHz figures equal CI-8's, and its
200 and 150 MHz figures are superseded (see the maximum step below). Runs CI-3 and CI-4 were
the circuit before the window change.

Which bands lock at every corner: the loop figures below are from the schematic line,
whose estimated wiring is far below that of the drawn array. On the drawn line the 400 and
200 MHz bands do not reach one period at tt or at ss_cold, so the loop does not lock there, and
the 150 MHz band does not reach one period at tt. On the schematic line the 200 MHz band ends
within 0.998 to 1.001 T from every start at all three corners, with the error inside 10 ps at
tt and from reset and the fast rail at ff_hot, and 11.0 to 17.9 ps, still converging, at
ss_cold and from the slow rail at ff_hot. The 400 MHz band locks at tt only. The 150 MHz
stretch band locks from reset at all three corners.

Main function and power (pulse bench, from reset, ref at 55% duty, codes W = 1, 15, 16, 5 and
a W = 7 code that wraps through phase 0, one period measured per code):

| Corner, reference | edge_error_lsb | power_mw | Limit |
|---|---|---|---|
| tt, 400 MHz | 0.220 | 4.89 | 0.5 LSB, 6 mW |
| tt, 200 MHz (project row function_200mhz) | 0.159 | 2.62 | 0.5 LSB |
| ss_cold, 400 MHz | 0.541 | 4.11 | 0.5 LSB |
| ff_hot, 400 MHz | 0.315 | 6.30 | 0.5 LSB |

At ss_cold and ff_hot the 400 MHz line is not locked when the codes are measured (D/T about
1.02 and 0.99), which is most of the edge error there, and at ss_cold the function row is
missed (it was 0.487 LSB in run CI-4, before the window change); the power row stands at tt
only.

On the drawn line at tt and 400 MHz the loop stays at its fast rail and misses the lock,
static-error and ripple rows, the pulse edges miss the specification's 0.5 LSB with edges
missing, and the power exceeds its 6 mW.

Lock (lock bench, ref at 45% duty, 60 periods; start -1 is the fast control rail, 0 the
enable reset after a supply ramp, +1 the slow rail, "stuck latch" the start with the duty
latch set and every tap high, design review case A3; the gap run stops the reference for ten
periods). "Not locked" means that the error never stayed within 10 ps before the run ended,
so the bench prints no lock time. The analysis time is ngspice's own; no other simulation
shared the machine's eight cores with run CI-8.

| Corner, reference, start | delay_periods | error_ps | lock_time_ns | ripple_mv | overshoot_pct | sum_cm_excursion_mv | Analysis time (s) |
|---|---|---|---|---|---|---|---|
| tt, 400 MHz, -1 | 0.9975 | 6.2 | 119.4 | 1.17 | 18.6 | 30.6 | 360 |
| tt, 400 MHz, 0 | 0.9971 | 7.2 | 99.4 | 0.38 | 20.3 | 345.9 | 331 |
| tt, 400 MHz, +1 | 0.9973 | 17.5 | 139.4 | 2.66 | 20.3 | 35.7 | 356 |
| tt, 400 MHz, 0, gap 10 | 0.9987 | 7.7 | 164.4 | 0.84 | 20.3 | 345.9 | 360 |
| tt, 200 MHz, -1 | 0.9991 | 4.7 | 203.4 | 0.29 | 1.0 | 39.8 | 507 |
| tt, 200 MHz, 0 | 0.9990 | 5.4 | 148.4 | 0.14 | 15.1 | 75.8 | 498 |
| tt, 200 MHz, +1 | 0.9990 | 5.4 | 188.4 | 0.13 | 0.3 | 31.4 | 514 |
| tt, 200 MHz, stuck latch | 0.9989 | 5.3 | 133.4 | 0.15 | 4.9 | 14.5 | 453 |
| tt, 150 MHz, 0 | 0.9992 | 5.1 | 171.1 | 0.12 | 28.7 | 65.3 | 452 |
| ss_cold, 400 MHz, -1 | 0.9780 | 61.7 | not locked | 12.52 | 0.0 | 118.4 | 309 |
| ss_cold, 400 MHz, 0 | 1.0248 | 70.9 | not locked | 17.84 | 0.0 | 344.1 | 269 |
| ss_cold, 400 MHz, +1 | 1.0154 | 43.4 | not locked | 11.24 | 0.0 | 89.3 | 289 |
| ss_cold, 200 MHz, -1 | 0.9980 | 12.0 | 298.7 | 0.64 | 0.0 | 84.6 | 483 |
| ss_cold, 200 MHz, 0 | 0.9979 | 15.5 | not locked | 1.15 | 2.4 | 158.4 | 467 |
| ss_cold, 200 MHz, +1 | 0.9980 | 11.0 | 298.7 | 0.54 | 0.5 | 84.0 | 445 |
| ss_cold, 200 MHz, stuck latch | 0.9982 | 9.0 | 153.7 | 0.14 | 2.1 | 37.3 | 412 |
| ss_cold, 150 MHz, 0 | 0.9985 | 9.8 | 231.3 | 0.20 | 0.1 | 92.5 | 440 |
| ff_hot, 400 MHz, -1 | 0.9930 | 17.4 | not locked | 2.88 | 10.3 | 50.9 | 326 |
| ff_hot, 400 MHz, 0 | 0.9906 | 23.6 | not locked | 2.26 | 24.0 | 115.1 | 286 |
| ff_hot, 400 MHz, +1 | 0.9874 | 38.6 | not locked | 7.34 | 28.4 | 46.8 | 292 |
| ff_hot, 200 MHz, -1 | 0.9997 | 5.2 | 233.3 | 3.33 | 0.6 | 50.3 | 442 |
| ff_hot, 200 MHz, 0 | 0.9989 | 5.4 | 208.3 | 2.59 | 3.9 | 48.0 | 439 |
| ff_hot, 200 MHz, +1 | 1.0006 | 17.9 | 278.3 | 5.56 | 0.0 | 50.7 | 437 |
| ff_hot, 200 MHz, stuck latch | 0.9986 | 6.9 | 183.3 | 1.59 | 0.8 | 31.9 | 474 |
| ff_hot, 150 MHz, 0 | 0.9988 | 7.7 | 251.0 | 1.14 | 3.0 | 42.6 | 489 |
| Limit | 0.98 to 1.02 | 10 | 400 | 2 | 10 (project) | 80 (project) | |

The stuck-latch starts lock at all three corners (project row latch_recovery, met). The gap
run stops the reference at period 55, ten periods after the loop locks from reset: the error
is -30.5 ps on the first period after the restart (lock_figures' restart line), because vbn
rises by 3.7 mV and vbp falls by 4.4 mV while the line is idle (read from a repeat of an
earlier gap run with the bias nodes saved, run GAP-1), and stays within 7.7 ps over the last
ten periods (project row reference_gap, met). In run CI-3 the gap began at period 35, before lock, and that run read
29.5 ps on the unfinished lock. From reset at ff_hot and 400 MHz (run LOCK-1, which ended in
the same state as runs CI-4 and CI-8) the control runs to -0.746 V, at the end of the integrator's swing,
and comes back to -0.715 V within six periods, so the integrator does not wind up, but the
line there cannot reach T. The slow-rail start at tt and 400 MHz overshoots to an error of
-230 ps and then decays at a loop gain of about 0.1 a period, so it ends at 17.5 ps; before
the window change it ended at 40 ps (runs CI-3 and CI-4), and with ngspice's default solver
it had locked at 117 ns (run LOCK-1).

The ss_cold start from reset at 200 MHz ended at D/T 0.99793 and 15.3 ps with the maximum
step at T/125 and at 0.99782 and 15.3 ps at T/100 (run STEP-1, signoff sim, circuit of
commit 420cca2), the same state.

Maximum step: in the 400 MHz band the lock bench now steps at most T/80. From reset at tt
(runs STEP-2, one run each on a shared machine) T/125, T/100, T/80, T/60 and T/50 gave errors of
7.29, 7.17, 7.10, 6.72 and 5.43 ps and lock times of 99.4, 99.4, 99.4, 101.9 and 94.4 ns,
and T/80 took 27% less time than T/125. In the 200 MHz band T/80 (62.5 ps) moved the error
from 5.36 to 8.7 ps at tt from reset and from 5.25 to 34.5 ps at ff_hot from the fast rail
(runs STEP-3 at T/125 against run CI-7 at T/80), so the lower bands keep T/125. The pulse
bench follows the same rule.

The guard's ten flip-flops are one subcircuit instantiated ten times; the lock run at tt and
400 MHz from reset gave the same figures to the last printed digit before and after (run
GUARD-1).

Phase-step DNL at 400 MHz after mismatch (DNL bench on the schematic line, ten fixed-seed
samples at tt, control found by a bracketing search for D = T, the steps taken from the
seven-period search run that meets a 0.5 ps tolerance): 0.091 to 0.233 LSB, against a limit of
0.5 LSB. The search takes three or four runs a sample, where the secant search of run CI-4
took three to six and a final run. On the drawn line no control gives D = T at tt, and at
ff_hot the step from phase 31 to the next phase 0 takes the DNL above 0.5 LSB.

Integrator stability (stability bench, double injection; the detector now takes vbn from the
real starve bias and bias generator in the 400 MHz band):

| Corner | phase_margin_deg | cm_phase_margin_deg | pd_cm_phase_margin_deg (project) |
|---|---|---|---|
| tt | 79.3 | 77.7 | 103.1 |
| ss_cold | 76.8 | 76.3 | 98.6 |
| ff_hot | 82.3 | 77.4 | 105.4 |
| Limit | 60 | 45 | 45 |

Crossed corners (runs X-2 on the circuit of commit 420cca2, which a7ec118 does not
change, outside CI, through benches/crossed_corners.toml, one run of each bench at each
crossing: stability, tuning in the 400 MHz band, lock at 400 MHz from reset, and pulse at
400 MHz):

| Corner | Process, supply, temperature, passives | phase_margin_deg | cm_phase_margin_deg | pd_cm_phase_margin_deg | D/T of the 400 MHz band, slowest to fastest | Lock from reset: delay_periods, error_ps | Pulse: edge_error_lsb |
|---|---|---|---|---|---|---|---|
| ss_cold_hv | ss, 1.32 V, -20 C, wcs | 76.8 | 85.3 | 102.6 | 2.728 to 0.667 | 0.9983, 16.9 | 0.336 |
| ss_hot_lv | ss, 1.08 V, 85 C, wcs | 81.9 | 82.3 | 141.6 | 1.445 to 1.038 | 1.0514, 136.5 | 16 (one pulse missing) |
| ff_hot_lv | ff, 1.08 V, 85 C, bcs | 83.7 | 74.1 | 121.6 | 1.033 to 0.750 | 1.0006, 17.8 | 0.254 |
| ss_cold_bcs | ss, 1.08 V, -20 C, bcs | 77.5 | 72.3 | 98.3 | 2.221 to 0.964 | 1.0140, 42.3 | 0.279 |
| ff_hot_wcs | ff, 1.32 V, 85 C, wcs | 82.0 | 83.0 | 106.2 | 1.112 to 0.587 | 0.9980, 16.2 | 0.311 |

What failed: at ss_hot_lv the 400 MHz band cannot reach T at all (its fastest line is 1.038 T),
so the loop does not lock and the pulse bench loses a pulse; at the other crossings the loop
ends near T with 16 to 42 ps of error, as at ss_cold and ff_hot, and ff_hot_lv overshoots by
77.5%. The stability rows hold at every crossing. Both findings stand on the open-items list.
The slow corner at 1.32 V is as fast as tt, which points at the cell's stack headroom at
1.08 V (doc/design_failures.rst). The window arming and the maximum-step changes came after
these runs and have not been run at the crossings.

Step accuracy: run ACC-1 (first build) found the first step of the chain 4.7 to 5.1 ps off a
1 ps run at the same control. Run ACC-2 (`make accuracy`, signoff sim on the circuit of commit
420cca2, tt, without mismatch) searched the control again at a 2 ps maximum step: the control
moved by 2.0 mV, the worst of the 32 steps differed by 0.51 ps (0.0066 LSB) from the T/125
run, and the DNL by 0.0018 LSB. The T/125 step therefore holds the DNL figure to well within
0.05 LSB. (That run's printed reference step read 76.3 ps, because a loop variable reused the
step's name after the fine runs; the decks show the 2 ps step, and the print is fixed.) With
the bracketing search, the same comparison on the circuit of commit 983826c (run ACC-3) gave a
control offset of 1.8 mV, a worst step 0.51 ps (0.0065 LSB) off the 2 ps run and a DNL
difference of 0.0023 LSB, in 1,120 s of CPU against 2,025 s for ACC-2.

Line tuning (tuning bench, D/T against the held control differential through the real
transconductor, starve bias and bias generator, runs TUNE-1 on the circuit of commit 420cca2,
outside CI, `make tuning`). The bench holds each of nine controls across the swing for three
reference periods at a third of the band frequency and reads the third edge, so that D is read
without aliasing. "Position" is the control at D = T as a fraction of the half swing (vdd/2 -
0.3 V), negative toward the slow rail; the loop-gain figure is KDL times the vbn diode current
at D = T, which the detector's current follows.

| Corner, band | D/T slowest to fastest | Control at D = T | Position | KDL there (ns/V) | Diode current (uA) | KDL x current (fC/V) |
|---|---|---|---|---|---|---|
| tt, 400 MHz | 1.463 to 0.709 | -0.344 V | -0.57 | 2.83 | 98.8 | 280 |
| ss_cold, 400 MHz | 2.170 to 0.969 | +0.258 V | +0.54 | 0.49 | 196.7 | 97 |
| ff_hot, 400 MHz | 1.134 to 0.583 | -0.602 V | -0.84 | 2.72 | 83.3 | 226 |
| tt, 200 MHz | 1.401 to 0.639 | -0.198 V | -0.33 | 4.72 | 38.5 | 182 |
| ss_cold, 200 MHz | 1.867 to 0.822 | +0.090 V | +0.19 | 4.26 | 42.7 | 182 |
| ff_hot, 200 MHz | 1.119 to 0.532 | -0.509 V | -0.71 | 3.23 | 37.4 | 121 |

The band plan's targets (fastest at most 0.85 T and slowest at least 1.15 T, D = T in the
middle 80% of the swing, KDL x current within a factor of 2.5) hold in the 200 MHz band
except that ff_hot's slowest is 1.119 T. In the 400 MHz band ss_cold's fastest is 0.969 T
and ff_hot's lock point lies at 84% of the slow half, with ff_hot's slowest 1.134 T, so the
400 MHz lock rows stay open at those corners (doc/design_failures.rst gives the cause and the
three attempts). In the loop, where the integrator's output common mode sits 88 mV above
vdd/2 at ff_hot, the line runs about 9% faster than in this bench at the same differential
control.

A third attempt at the 400 MHz band (run TUNE-2: 50% more transconductor tail current and a
third less degeneration, not in the product) moved ss_cold's fastest only from 0.969 to 0.929 T
and ff_hot's slowest from 1.134 to 1.072 T, the wrong way.

Drawn delay line (signoff/delay_line.toml, extracted with capacitance only):

The array is drawn by scripts/draw_delay_line.py from the kit's PCells in two rows of 24
columns, folded between cells 15 and 16 so that S and E sit side by side, with dummy cells at
the row ends and the fold. Run CI-8 gave SIGNOFF PASS: zero DRC errors, an LVS match and an
area of 19,719 um2 (463.8 by 42.5 um) for the resized cell. The one row of that configuration
is the worst of the 31 steps from tap 0 to tap 31 against their mean, on the extracted line
with fixed starve currents (70 and 30 uA into starve_bias) and a 400 MHz line input.

| Corner | step_spread_lsb | Mean step | Limit |
|---|---|---|---|
| tt | 0.078 | 95.3 ps | 0.1 LSB |
| ss_cold | 0.073 | 133.6 ps | 0.1 LSB |
| ff_hot | 0.093 | 76.5 ps | 0.1 LSB |

The loop's rows are still judged on the schematic line with estimated wire loads. The drawing
carries many times the schematic's estimated wiring on every cell output, so the schematic line
is faster than the chip, and the loop fails its rows on the drawn line (open item
extracted_line_in_loop).

## Commands

Run the main job, the typical-corner lock runs at 400 and 200 MHz from reset and the pulse
run, each of which prints its figures:

    make typical

Run the tests, which is what CI runs (`.ci/run` installs the packages first and then calls
this): the project's own tests, a check that every generated netlist is up to date, the whole
sign-off, and then the list of open items.

    make test

`make accuracy` repeats the step-accuracy run of the DNL bench, `make tuning` runs the tuning
bench in the 200 and 400 MHz bands at the three corners, `make layout` draws the delay-line
array into build/layout/, and `make pulse_map`, `make phase_selector` and `make line`
regenerate the netlists that are written by scripts. `signoff sim benches/crossed_corners.toml
BENCH --corner C` runs a bench at one of the crossed corners (slow and cold at 1.32 V, slow
and hot at 1.08 V, fast and hot at 1.08 V, and each process with the other extreme of the
passives).

## Tools

The project needs ngspice 45 with OSDI, Icarus Verilog 13, Yosys, Tcl 8.6, Python 3, KLayout
with its Python module, Magic and Netgen (which signoff uses for LVS and extraction), the IHP
SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the sign-off tool that judges every row of the
specification. Only `SIGNOFF PASS`, the last line of `signoff run`, means signed off, for
each of the two configurations: `signoff/pulse_dll.toml` (the whole circuit) and
`signoff/delay_line.toml` (the drawn delay-line array alone). `SIGNOFF OPEN` means that everything that failed stands on the list of open
items, `signoff/pending`, which CI prints after the sign-off.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| ref | input | reference clock, CMOS levels, duty cycle 45 to 55% |
| iref | input | 10 uA bias current, sunk by the pin |
| enable | input | high runs the loop; low resets the integrator to mid-scale, stops the detector and guard, clears the duty latch and holds the pulse low |
| range1, range0 | input | band: 0 for 150 MHz, 1 for 200 MHz, 2 for 280 MHz, 3 for 400 MHz |
| width3..0 | input | pulse width W = width + 1 steps |
| centre4..0 | input | pulse centre in steps |
| pulse_p, pulse_n | output | differential pulse, 20 fF load each |

The pulse rises on tap start = (centre - floor(W/2)) mod 32 and falls on tap
end = (centre + ceil(W/2)) mod 32, so an odd width leaves the half step on the later edge.
Tap k rises k + 1 steps after S, the last pre-cursor tap. A new code is valid from the second
period after it is applied; the first period can carry one pulse of the old code or none, and
the logic that registers codes and blanks the pulse meanwhile is not built yet.

## Operation

The reference enters ref_receiver, whose latch is set by the rising edge of ref and reset,
through two inverters, by the rising output of cell 4, so the line input is high for about
5/32 of the line delay plus the two inverters' delay, and a pulse still runs down the
line when the line is twice the period long. The reset acts only on a reset-cell edge that
follows a set (the receiver's primed node), so an edge still in the line from the previous
pass cannot clear a new launch. A reference edge that finds the latch set since before the
last low half of ref, with the reset cell's output high, clears it, so the line cannot stick
with every tap high; enable low clears it as well.

Each delay cell is a starved NAND of its main input and of the output two cells back (the
feedforward), one per side, with small cross-coupled inverters between the sides. The
feedforward input releases the rising output early and the main input the falling one, so no
path fights another. The band current and the transconductor's fine current add in
starve_bias, which drives vbn and vbp to every cell. The translinear transconductor splits
its band-scaled tail in the ratio in which its degenerated input pair splits a reference
that follows vdd less one threshold, so its steering range follows the integrator's swing.

The detector compares S (the last pre-cursor tap) of the next period with E (tap 31) inside a
window from tap 27 to tap 35 and steers In and Ip into the summing nodes of the integrator.
Both currents are copies of the vbn diode current (a sixth each), so the loop gain
(In + Ip)·KDL/Cint, with KDL close to T·gm/I, follows the transconductor's gm rather than the
band or corner. The guard samples the taps on the rising edge of S: a long flag when tap 11 or
tap 16 is high, a short flag when tap 25 is still low. A flag acts only when two successive S
edges agree on it, and not before the third S edge after enable, so neither a stray edge nor
a line whose bias has not settled moves the control. Two reference edges without an S edge
between them mark a dead line, which takes the long drive. The guard current is a 42nd of the
vbn diode current, four times that beyond tap 16, so it moves the line by a similar share of a
period in every band and corner. The detector's window is armed while the reference is high,
and after that until the S edge that the reference edge launched has fallen, so after a
reference gap it acts only on a fresh edge, and it stays shut while the guard drives. Arming
from the reference level rather than through a flip-flop leaves the window open on its early
side, where E comes before the S edge of the same period.

The edge combiner sets its pulse from the rising edge of the start tap and clears it from the
rising edge of the end tap, through identical paths, so tap duty places no edge.

## CPU time

Time of each bench run, single-threaded ngspice (ngspice's own analysis time, printed by each
deck), from run CI-8, which had the machine's eight cores to itself; the whole of CI-8 used
243.7 CPU minutes (`time` of `.ci/run`) in 36.0 minutes of wall time, against 344.1 CPU
minutes in run CI-4. All sign-off simulations use KLU, which took 20% less time than ngspice's
default solver on a 16-period lock run at tt and gave the same edges to 0.1 ps.

| Bench | Runs in CI | Time per run, CI-8 | Time per run, CI-4 |
|---|---|---|---|
| lock, 60 periods (80 with the gap), at most T/80 in the 400 MHz band and T/125 below | 25 (3 corners, 2 references, 3 starts; 150 MHz from reset; the stuck-latch start at 200 MHz; the gap run at tt) | 269 to 360 s at 400 MHz, 412 to 514 s below, 10,129 s in all | 397 to 643 s, 13,104 s in all |
| pulse, 52 periods at 400 MHz | 3 (one per corner) | 451 to 561 s | 703 to 825 s |
| pulse, 52 periods at 200 MHz | 1 (tt) | 769 s | 907 s |
| dnl, bracketing search of seven-period runs at 400 MHz, three or four a sample | 10 samples at tt | 128 to 195 s a sample, 1,587 s in all | 242 to 416 s a sample, 3,576 s in all |
| stability, AC | 3 (one per corner) and 3 more for the planted fault | under 10 s | under 10 s |
| delay_line steps on the extracted line, signoff/delay_line.toml | 3 (one per corner) | 83 to 97 s | 83 to 91 s |
| delay_line DRC, LVS and extraction | once, and LVS again for the planted fault | 14, 8 and 8 s of wall time | 12, 7 and 7 s of wall time |
| tuning bench, 9 control values (make tuning) | not in CI | 440 to 618 s a band and corner on a shared machine (runs TUNE-1) | |
| step accuracy (make accuracy) | not in CI | 1,120 s of CPU for one sample (run ACC-3) | 2,025 s (run ACC-2) |
| measurement tests and the 512-code pulse_map bench | every CI run | under 2 s together | under 2 s |

At about 244 CPU minutes, CI is still above the aim of about 200 and would take about two
hours on two cores. The lock runs are two thirds of it, and every one of them is a row of the
specification or a project row. The 400 MHz band already steps at T/80; the lower bands need
T/125 (run STEP-3). The next saving has to come from the loop itself: a loop that locks in
fewer periods allows shorter runs, and the pulse bench spends 37 of its 52 periods on lock.

The CPU time also depends on the host. Run CI-11 (`.ci/run` on a clean clone of commit
3af8748, which changes only documents since CI-8, 2026-12-21, exit 0) printed the same lock
and pulse figures as CI-8 but ran about 1.9 times slower on that session's eight-core machine:
469.6 CPU minutes in 68.3 minutes of wall time, 19,194 s for the 25 lock runs, 903 to 1,491 s
a pulse run and 3,503 s for the ten DNL samples. On a two-core machine of that speed CI would
not finish within its 120 minutes.

## Open items

`signoff/pending` lists every row that is not met, with its best figure, and every part of
the specification that is not built yet. CI prints it after the sign-off.

## Repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block; dll_core and pulse_dll only connect blocks; delay_line and phase_selector are written by generators |
| rtl/ | pulse_map in SystemVerilog |
| benches/ | ngspice decks of the lock, pulse, DNL, stability, tuning and line-step benches, and the crossed-corner configuration |
| scripts/ | measurements (Tcl), the DNL control search, the tuning bench, the pulse_map synthesis, the netlist generators and the layout script |
| tests/ | tests of the measurements and the exhaustive pulse_map bench, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | the two sign-off configurations, the locked limits and the open items |
| doc/ | design review, design failures and the layout picture |
