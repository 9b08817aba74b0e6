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
        ▲ duty latch          │ phi0..phi31            │ S  pre  E  post      │ phi11 phi19
        └── reset tap ◄───────┤                        ▼                      ▼
   phase_selector (start) ─┐  │               phase_detector ─► integrator ◄─ range_guard
   phase_selector (end)  ──┴► edge_combiner ─► pulse_p/n           │ ctrl_p/n
width, centre ─► pulse_map ─► start, end                           ▼
iref ─► bias_gen ─► band current ─► starve_bias ◄─ fine current ◄─ transconductor
                                       │ vbn, vbp to every cell
```

## Results

Every figure below is from the schematic with estimated wire loads; nothing is drawn or
extracted yet. All of them come from one run of `signoff run signoff/pulse_dll.toml` on a clean
clone of commit 13bea94 (run CI-1, 2026-12-20), which is what `make test` runs; the step
accuracy comes from `signoff sim signoff/pulse_dll.toml dnl --samples 2 --at accuracy=1` (what
`make accuracy` runs) on the tree of commit 3fc0dec with the accuracy mode that commit f37bccb
added, before the detector and guard became loads of the DNL bench (run ACC-1).

Main function and power (pulse bench, from reset, ref at 55% duty, codes W = 1, 15, 16, 5 and
a W = 7 code that wraps through phase 0, one period measured per code):

| Corner, reference | edge_error_lsb | power_mw | Limit |
|---|---|---|---|
| tt, 400 MHz | 0.190 | 4.37 | 0.5 LSB, 6 mW |
| tt, 200 MHz (project row function_200mhz) | 0.109 | 2.43 | 0.5 LSB |
| ss_cold, 400 MHz | 0.226 | 3.66 | 0.5 LSB |
| ff_hot, 400 MHz | 0.268 | 5.61 | 0.5 LSB |

Lock at tt (lock bench, ref at 45% duty, 60 periods; start -1 is the fast control rail, 0 the
enable reset after a supply ramp, +1 the slow rail):

| Reference, start | delay_periods | error_ps | lock_time_ns | ripple_mv | overshoot_pct | sum_cm_excursion_mv |
|---|---|---|---|---|---|---|
| 400 MHz, -1 | 0.9985 | 5.6 | 101.9 | 0.73 | 31.9 | 24.8 |
| 400 MHz, 0 | 0.9984 | 4.2 | 46.9 | 0.26 | 1.1 | 329.4 |
| 400 MHz, +1 | 0.9984 | 4.5 | 89.4 | 0.35 | 19.3 | 15.4 |
| 200 MHz, -1 | 1.0456 | 547 | not locked | 15.2 | 29.0 | 40.8 |
| 200 MHz, 0 | 0.9994 | 2.9 | 148.5 | 0.19 | 34.5 | 79.4 |
| 200 MHz, +1 | 0.9981 | 16.7 | 298.4 | 0.44 | 3.6 | 28.9 |
| 150 MHz, 0 (stretch) | 1.0244 | 336 | not locked | 5.1 | 60.5 | 68.3 |
| Limit | 0.98 to 1.02 | 10 | 400 | 2 | 10 (project) | 80 (project) |

At tt the loop locks at 400 MHz from every start and at 200 MHz from reset and from the slow
rail, with no harmonic lock. From the fast rail at 200 MHz it is still converging at the end
of the run. At the other corners the loop misses several rows (see the open items), and from
the slow rail at ss_cold it settles on two periods (D/T 2.03 at 200 MHz), a harmonic lock
that the guard does not yet prevent at that corner. "Not locked" means that the error never
stayed within 10 ps before the run ended, so the bench prints no lock time.

| Corner, reference, start | delay_periods | error_ps | lock_time_ns | ripple_mv |
|---|---|---|---|---|
| ss_cold, 400 MHz, -1 | 0.9940 | 16.5 | not locked | 10.7 |
| ss_cold, 400 MHz, 0 | 0.9974 | 6.4 | 84.8 | 13.7 |
| ss_cold, 400 MHz, +1 | 1.8107 | 2074 | not locked | 93.7 |
| ss_cold, 200 MHz, -1 | 0.9973 | 24.9 | not locked | 1.6 |
| ss_cold, 200 MHz, 0 | 1.9980 | 4993 | not locked | 0.43 |
| ss_cold, 200 MHz, +1 | 2.0262 | 5131 | not locked | 31.0 |
| ff_hot, 400 MHz, -1 | 1.0165 | 44.6 | not locked | 11.5 |
| ff_hot, 400 MHz, 0 | 1.0159 | 43.8 | not locked | 13.7 |
| ff_hot, 400 MHz, +1 | 1.0225 | 56.3 | not locked | 16.6 |
| ff_hot, 200 MHz, -1 | 1.0608 | 316 | not locked | 3.4 |
| ff_hot, 200 MHz, 0 | 1.0625 | 335 | not locked | 7.1 |
| ff_hot, 200 MHz, +1 | 1.0993 | 496 | not locked | 8.3 |
| ss_cold, 150 MHz, 0 (stretch) | 0.9987 | 8.4 | 264.8 | 0.25 |
| ff_hot, 150 MHz, 0 (stretch) | 1.1360 | 948 | not locked | 3.4 |

Phase-step DNL at 400 MHz after mismatch (DNL bench, ten fixed-seed samples at tt, control
found by a secant search for D = T): 0.137 to 0.385 (worst sample 8) LSB against a limit of 0.5 LSB.

Integrator stability (stability bench, double injection):

| Corner | phase_margin_deg | cm_phase_margin_deg | pd_cm_phase_margin_deg (project) |
|---|---|---|---|
| tt | 75.9 | 57.6 | 78.0 |
| ss_cold | 78.1 | 70.2 | 86.4 |
| ff_hot | 75.4 | 53.5 | 71.4 |
| Limit | 60 | 45 | 45 |

Step accuracy (run ACC-1, two samples at tt, 20 ns at the control found for D = T): with the
maximum step of T/125 (20 ps), the first step of the chain (from tap 31 of the previous edge
to tap 0) differed from a 1 ps run by 4.7 and 5.1 ps in the two samples, and the other 31
steps by up to about 0.6 ps. The plan's rule of 0.2 ps per step is therefore not met. The
benches keep T/125, because a 1 ps step costs about ten times as much, and this stands on the
open-items list. In run ACC-1 the DNL bench did not yet load S and E with the detector and the
guard, so its first step was 137 ps long; the DNL figures above come from the bench with those
loads.

## Commands

Run the main job, the typical-corner lock runs at 400 and 200 MHz from reset and the pulse
run, each of which prints its figures:

    make typical

Run the tests, which is what CI runs (`.ci/run` installs the packages first and then calls
this): the project's own tests, a check that every generated netlist is up to date, the whole
sign-off, and then the list of open items.

    make test

`make accuracy` repeats the step-accuracy run of the DNL bench, and `make pulse_map`,
`make phase_selector` and `make line` regenerate the netlists that are written by scripts.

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

The reference enters ref_receiver, whose latch is set by the rising edge of ref and reset by
the rising edge of cell 8's output through its own buffer. Cell 8 lies four cells ahead of
phi12, which makes up for the buffer and latch delay at 400 MHz, so the line input is high
for close to D/2 and every tap has close to 50% duty whatever the
reference duty. A reference edge that finds the
latch still set with that tap high clears it, so the line cannot stick with every tap high,
and enable low clears it as well.

Each delay cell is a starved NAND of its main input and of the output two cells back (the
feedforward), one per side, with small cross-coupled inverters between the sides. The
feedforward input releases the rising output early and the main input the falling one, so no
path fights another. The band current and the transconductor's fine current add in
starve_bias, which drives vbn and vbp to every cell.

The detector compares S (the last pre-cursor tap) of the next period with E (tap 31) inside a
window from tap 27 to tap 35 and steers In and Ip into the summing nodes of the integrator.
Outside its range the guard samples tap 11 and tap 19 on the rising edge of S and steers a
small current until the detector's range is reached. The detector current falls as the square
of the band frequency, so the loop gain stays near 0.2 in every band.

The edge combiner sets its pulse from the rising edge of the start tap and clears it from the
rising edge of the end tap, through identical paths, so tap duty places no edge.

## CPU time

CPU seconds of each bench run, single-threaded ngspice, from run CI-1 (ngspice's analysis
time, printed by each deck) unless noted. No run reaches 25 CPU minutes (1,500 s).

| Bench | Runs in CI | CPU per run |
|---|---|---|
| lock, 60 periods | 21 (3 corners, 2 references, 3 starts, and 150 MHz from reset) | 317 to 468 s |
| pulse, 52 periods at 400 MHz | 3 (one per corner) | 622 to 724 s |
| pulse, 52 periods at 200 MHz | 1 (tt) | 864 s |
| dnl, secant search and final run at 400 MHz | 10 samples at tt | 240 to 326 s (5 to 7 simulations of 20 ns) |
| stability, AC | 3 (one per corner) | about 7 s (21 s of user time for all three with the tool's start-up) |
| step accuracy, 1 ps step (run ACC-1) | not in CI | about 16 minutes of user time per sample for the search, the T/125 run and the 1 ps run together |
| measurement tests and the 512-code pulse_map bench | every CI run | under 2 s together |

The whole of CI (run CI-1, 8 cores) took 38 minutes (236 minutes of user time) of wall time.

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
