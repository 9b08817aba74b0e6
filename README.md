# doublet-phase

doublet-phase is a hard analog macro for IHP SG13G2 that places the rising and the falling
edge of a time-of-flight illumination pulse on any of 32 phases of a 150 to 400 MHz reference.
A line of 32 current-starved differential delay cells is locked to one reference period by a
current-steering phase detector and a fully differential integrator. Two 32:1 binary-tree
selectors pick the start and end taps, and an edge combiner forms the differential pulse. One
phase step (1 LSB) is T/32: 78 ps at 400 MHz and 156 ps at 200 MHz.

The circuit follows the pulse-position modulator of "A RF Pulse-Width and Pulse-Position
Modulator IC in 28 nm FDSOI CMOS" (Grözing et al., IEEE NORCAS 2018), sections II and III.
That design tuned its line with the NMOS back gate. SG13G2 is bulk CMOS, so the back gate is
gone: fine tuning is a second starve current from a transconductor, and a 2-bit range pin sets
a fixed band current. The tuning range of a band is therefore set by how far the fine current
can move the starve current (0 to 3 times the band share, here), not by a back-gate voltage
span, and the line's delay per control volt grows steeply toward the slow end of each band.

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

RESULTS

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

The project needs ngspice 45 with OSDI, Icarus Verilog 13, Yosys, Tcl 8.6, Python 3, the IHP
SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the sign-off tool that judges every row of the
specification. Only `SIGNOFF PASS`, the last line of `signoff run signoff/pulse_dll.toml`,
means signed off. `SIGNOFF OPEN` means that everything that failed stands on the list of open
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

## Results

Every figure comes from the schematic with estimated wire loads, and names the run that made
it. Nothing is drawn or extracted yet.

RESULTS_TABLE

## CPU time

CPU_TABLE

## Open items

`signoff/pending` lists every row that is not met, with its best figure, and every part of
the specification that is not built yet. CI prints it after the sign-off.

## Repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block; dll_core and pulse_dll only connect blocks |
| rtl/ | pulse_map in SystemVerilog |
| benches/ | ngspice decks of the lock, pulse, DNL and stability benches |
| scripts/ | measurements (Tcl), the DNL secant search, the pulse_map synthesis and the netlist generators |
| tests/ | tests of the measurements and the exhaustive pulse_map bench; their inputs in tests/cases/ |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| doc/ | design review and design failures |
