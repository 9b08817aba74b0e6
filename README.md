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
can move the starve current (here it adds up to three times the band current), not by a
back-gate voltage span, and the line's delay per control volt grows steeply toward the slow
end of each band.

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

Every figure below is from the schematic with estimated wire loads, except the drawn delay
line's own row, which is judged on its extraction. Unless a paragraph names another run, all
of them come from run CI-2: `.ci/run` on a clean clone of commit bf2b383 (2026-12-20), which
runs `make test` and so `signoff run` on both configurations. The circuit of that commit is
the first build's, with the line's end loads made dummy cells, six start dummies with tied
inputs, and the reset buffer and the guard's dummy gates moved into their blocks.

Main function and power (pulse bench, from reset, ref at 55% duty, codes W = 1, 15, 16, 5 and
a W = 7 code that wraps through phase 0, one period measured per code):

| Corner, reference | edge_error_lsb | power_mw | Limit |
|---|---|---|---|
| tt, 400 MHz | 0.183 | 4.40 | 0.5 LSB, 6 mW |
| tt, 200 MHz (project row function_200mhz) | 0.103 | 2.45 | 0.5 LSB |
| ss_cold, 400 MHz | 0.226 | 3.68 | 0.5 LSB |
| ff_hot, 400 MHz | 0.278 | 5.65 | 0.5 LSB |

Lock (lock bench, ref at 45% duty, 60 periods; start -1 is the fast control rail, 0 the
enable reset after a supply ramp, +1 the slow rail). "Not locked" means that the error never
stayed within 10 ps before the run ended, so the bench prints no lock time.

| Corner, reference, start | delay_periods | error_ps | lock_time_ns | ripple_mv | overshoot_pct | sum_cm_excursion_mv |
|---|---|---|---|---|---|---|
| tt, 400 MHz, -1 | 0.9986 | 6.2 | 104.4 | 0.99 | 32.4 | 24.9 |
| tt, 400 MHz, 0 | 0.9983 | 4.3 | 71.9 | 0.39 | 14.8 | 332.0 |
| tt, 400 MHz, +1 | 0.9984 | 4.9 | 94.4 | 0.48 | 19.4 | 15.5 |
| tt, 200 MHz, -1 | 1.0404 | 504.1 | not locked | 13.98 | 28.5 | 39.2 |
| tt, 200 MHz, 0 | 0.9994 | 3.1 | 143.5 | 0.17 | 34.3 | 79.4 |
| tt, 200 MHz, +1 | 1.0330 | 433.0 | not locked | 12.53 | 21.0 | 28.0 |
| tt, 150 MHz, 0 (stretch) | 0.9973 | 28.4 | not locked | 0.39 | 62.3 | 68.3 |
| ss_cold, 400 MHz, -1 | 0.9940 | 16.5 | not locked | 10.65 | 0.0 | 85.6 |
| ss_cold, 400 MHz, 0 | 0.9974 | 6.6 | 82.3 | 13.30 | 22.2 | 382.4 |
| ss_cold, 400 MHz, +1 | 1.8282 | 2070.5 | not locked | 93.70 | 0.0 | 92.1 |
| ss_cold, 200 MHz, -1 | 0.9973 | 28.1 | not locked | 1.87 | 19.9 | 81.0 |
| ss_cold, 200 MHz, 0 | 0.9980 | 14.9 | 243.8 | 0.63 | 53.1 | 131.9 |
| ss_cold, 200 MHz, +1 | 2.0260 | 5130.0 | not locked | 31.06 | 0.0 | 78.1 |
| ss_cold, 150 MHz, 0 (stretch) | 0.9987 | 8.4 | 264.8 | 0.23 | 6.4 | 89.6 |
| ff_hot, 400 MHz, -1 | 1.0167 | 44.9 | not locked | 11.55 | 3.9 | 84.9 |
| ff_hot, 400 MHz, 0 | 1.0164 | 44.8 | not locked | 13.96 | 5.0 | 98.7 |
| ff_hot, 400 MHz, +1 | 1.0225 | 56.4 | not locked | 16.67 | 0.0 | 65.8 |
| ff_hot, 200 MHz, -1 | 1.0776 | 397.6 | not locked | 4.30 | 11.9 | 76.3 |
| ff_hot, 200 MHz, 0 | 1.0630 | 336.2 | not locked | 6.97 | 14.1 | 51.0 |
| ff_hot, 200 MHz, +1 | 1.0999 | 499.5 | not locked | 7.60 | 0.0 | 64.9 |
| ff_hot, 150 MHz, 0 (stretch) | 1.1370 | 958.5 | not locked | 3.64 | 29.6 | 42.6 |
| Limit | 0.98 to 1.02 | 10 | 400 | 2 | 10 (project) | 80 (project) |

The loop locks at tt at 400 MHz from every start and at 200 MHz from reset. From both rails
at 200 MHz at tt it is still converging at the end of the run, from the slow rail at ss_cold
it stays far from lock at 400 MHz (D/T 1.83) and settles on two periods at 200 MHz (a
harmonic lock), and at ff_hot the lock point lies on
the flat end of the transconductor, as the tuning table below shows.

Phase-step DNL at 400 MHz after mismatch (DNL bench, ten fixed-seed samples at tt, control
found by a secant search for D = T): 0.119 to 0.388 LSB over 10 samples, against a limit of 0.5 LSB.

Integrator stability (stability bench, double injection):

| Corner | phase_margin_deg | cm_phase_margin_deg | pd_cm_phase_margin_deg (project) |
|---|---|---|---|
| tt | 75.9 | 57.6 | 78.0 |
| ss_cold | 78.1 | 70.2 | 86.4 |
| ff_hot | 75.4 | 53.5 | 71.4 |
| Limit | 60 | 45 | 45 |

Crossed corners (stability bench, run X-1 on a clean clone of commit bf2b383, outside CI,
through benches/crossed_corners.toml). The lock, pulse and tuning benches have not been run
at these corners yet.

| Corner | Process, supply, temperature, passives | phase_margin_deg | cm_phase_margin_deg | pd_cm_phase_margin_deg |
|---|---|---|---|---|
| ss_cold_hv | ss, 1.32 V, -20 C, wcs | 74.5 | 54.7 | 80.9 |
| ss_hot_lv | ss, 1.08 V, 85 C, wcs | 79.8 | 74.2 | 86.7 |
| ff_hot_lv | ff, 1.08 V, 85 C, bcs | 78.0 | 61.7 | 74.6 |
| ss_cold_bcs | ss, 1.08 V, -20 C, bcs | 78.2 | 64.5 | 82.0 |
| ff_hot_wcs | ff, 1.32 V, 85 C, wcs | 75.3 | 58.1 | 77.5 |

Step accuracy (run ACC-1, two samples at tt, 20 ns at the control found for D = T): with the
maximum step of T/125 (20 ps), the first step of the chain (from tap 31 of the previous edge
to tap 0) differed from a 1 ps run at the same control by 4.7 and 5.1 ps in the two samples,
and the other 31 steps by up to about 0.6 ps. The first step absorbs the error that the coarse
step builds up along the whole line, because the chain closes on the reference period. The
loop and the DNL search both lock on the simulated waveforms, so that error shows as a control
offset rather than as a step error, and `make accuracy` therefore searches the control again
at a 2 ps step and compares the steps there. That run has not been completed yet (a first
version with a 1 ps step stopped at its 25-minute limit), so the accuracy stays on the
open-items list.

Line tuning (tuning bench, 400 MHz band, D/T against the held control differential, run
TUNE-0 on the line of commit 070ed7b, outside CI). The bench steps the control through eleven
values with the reference at a third of the band frequency, so that D is read without
aliasing. The figures are approximate, because in that version of the bench the bias had not
fully settled at the steepest points (up to 0.26 ns between the two edges read at one value).

| Control (V) | -0.48 | -0.24 | 0 | +0.24 | +0.48 | D/T slow to fast | Control at D = T | KDL there (ns/V) |
|---|---|---|---|---|---|---|---|---|
| tt | 1.314 | 1.019 | 0.763 | 0.683 | 0.661 | 1.316 to 0.659 | -0.227 V | 4.0 |
| ss_cold | 1.809 | 1.375 (at -0.19) | 1.106 | 0.991 (at +0.29) | 0.964 | 1.809 to 0.964 | +0.219 V | 0.73 |
| ff_hot | 1.001 | 0.817 (at -0.29) | 0.584 | 0.518 (at +0.29) | 0.502 | 1.001 to 0.502 | -0.570 V | 0.21 |

At a fixed control the line is 1.90 times slower at ss_cold than at ff_hot, the delay per
control volt at lock differs by a factor of 19 between those corners, and the lock point at
ff_hot lies at 79% of the slow half of the swing, on the flat end of the transconductor.

Drawn delay line (signoff/delay_line.toml, extracted with capacitance only):

The array is drawn by scripts/draw_delay_line.py from the kit's PCells in two rows of 24
columns, folded between cells 15 and 16 so that S and E sit side by side, with dummy cells at
the row ends and the fold. Run CI-2 (clean clone of commit bf2b383) gave SIGNOFF PASS: zero DRC
errors, an LVS match, an area of 17,249 um2 (387.4 by 44.5 um) and 1,881 fF of extracted
wiring. The one row of that configuration is the worst of the 31 steps from tap 0 to tap 31
against their mean, on the extracted line with fixed starve currents (70 and 30 uA into
starve_bias) and a 400 MHz line input.

| Corner | step_spread_lsb | Mean step | Limit |
|---|---|---|---|
| tt | 0.075 | 124.9 ps | 0.1 LSB |
| ss_cold | 0.072 | 170.5 ps | 0.1 LSB |
| ff_hot | 0.078 | 98.7 ps | 0.1 LSB |

Each cell output carries about 15.5 fF of extracted wiring against the 1 fF that the
schematic estimates, so at a fixed current the extracted line is about 1.7 times slower than
the schematic one. The loop's rows are therefore still judged on the schematic line, and this
stands on the open-items list. A compact redraw that drew its own transistors reached 5.7 fF
an output (commit e6e9dc3) but needs a resized cell that is not in the product yet.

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
period in every band and corner. The detector's window is armed by a reference edge until the
S edge that it launched has fallen, so after a reference gap it acts only on a fresh edge, and
it stays shut while the guard drives.

The edge combiner sets its pulse from the rising edge of the start tap and clears it from the
rising edge of the end tap, through identical paths, so tap duty places no edge.

## CPU time

CPU seconds of each bench run, single-threaded ngspice (ngspice's analysis time, printed by
each deck). The figures of run CI-2 are high, because during its first half-hour three to six
other simulations shared the eight cores, so they bound the cost rather than measure it; the
figures of run CI-1 (commit 13bea94, an unloaded machine) are given beside them. No run
reached 25 CPU minutes (1,500 s).

| Bench | Runs in CI | CPU per run, CI-2 | CPU per run, CI-1 |
|---|---|---|---|
| lock, 60 periods | 21 (3 corners, 2 references, 3 starts, and 150 MHz from reset) | 579 to 1,364 s | 317 to 468 s |
| pulse, 52 periods at 400 MHz | 3 (one per corner) | 1,020 to 1,186 s | 622 to 724 s |
| pulse, 52 periods at 200 MHz | 1 (tt) | 1,349 s | 864 s |
| dnl, secant search (6-period runs) and final run (8 periods) at 400 MHz | 10 samples at tt | 57 to 77 s a search run and 74 to 100 s for the final run, 5 to 6 search runs a sample | 240 to 326 s for the whole search |
| stability, AC | 3 (one per corner) and 3 more for the planted fault | about 7 s | about 7 s |
| delay_line steps on the extracted line, signoff/delay_line.toml | 3 (one per corner) | 108 to 112 s | not run |
| delay_line DRC, LVS and extraction | once, and LVS again for the planted fault | 21, 10 and 10 s of wall time | not run |
| tuning bench, 11 control values (run TUNE-0) | not in CI | not recorded | not run |
| step accuracy (make accuracy) | not in CI | did not complete | about 16 minutes per sample (run ACC-1) |
| measurement tests and the 512-code pulse_map bench | every CI run | under 2 s together | under 2 s |

Run CI-2 took about 67 minutes of wall time on 8 cores and ended with exit 0 (SIGNOFF PASS for
the drawn line, SIGNOFF OPEN for the whole circuit), of which
the first half-hour was shared with other simulations; with the larger pulse and lock runs it
is well above the 30-minute aim and about 300 CPU minutes, so the lock and pulse benches'
cost is the next thing to trim.

## Open items

`signoff/pending` lists every row that is not met, with its best figure, and every part of
the specification that is not built yet. CI prints it after the sign-off.

## Repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block; dll_core and pulse_dll only connect blocks; delay_line and phase_selector are written by generators |
| rtl/ | pulse_map in SystemVerilog |
| benches/ | ngspice decks of the lock, pulse, DNL, stability, tuning and line-step benches, and the crossed-corner configuration |
| scripts/ | measurements (Tcl), the DNL secant search, the tuning bench, the pulse_map synthesis, the netlist generators and the layout script |
| tests/ | tests of the measurements and the exhaustive pulse_map bench, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | the two sign-off configurations, the locked limits and the open items |
| doc/ | design review, design failures and the layout picture |
