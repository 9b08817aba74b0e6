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
a fixed band current. The tuning range per band is therefore set by the ratio of fine to band
current (0 to 1.5 times) instead of by the back-gate voltage span.

## Block diagram

```
ref ─► ref_receiver ─► delay_line: 3 pre-cursor, 32 main, 5 post-cursor cells, tap buffers
        ▲ duty latch          │ phi0..phi31            │ S  pre  E  post      │ phi11 phi19
        └── phi12 ◄───────────┤                        ▼                      ▼
   phase_selector (start) ─┐  │               phase_detector ─► integrator ◄─ range_guard
   phase_selector (end)  ──┴► edge_combiner ─► pulse_p/n           │ ctrl_p/n
width, centre ─► pulse_map ─► start, end                           ▼
iref ─► bias_gen ─► band current ─► starve_bias ◄─ fine current ◄─ transconductor
                                       │ vbn, vbp to every cell
```

RESULTS_TABLE

## Commands

Run the main job, the typical-corner lock runs at 400 and 200 MHz and the pulse run, each of
which prints its figures:

    make typical

Run the tests, which is what CI runs (`.ci/run` installs the packages first and then calls
this): the project's own tests, a check that the synthesised pulse_map netlist is up to date,
the whole sign-off, and then the list of open items.

    make test

## Tools

The project needs ngspice (with OSDI), Icarus Verilog, Yosys, Tcl 8.6, the IHP SG13G2 PDK under
`$PDK_ROOT`, and `signoff`, the sign-off tool that judges every row of the specification. Only
`SIGNOFF PASS`, the last line of `signoff run signoff/pulse_dll.toml`, means signed off.
`SIGNOFF OPEN` means that everything that failed stands on the open-items list
(`signoff/pending`), which CI prints after the sign-off.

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
Tap k rises k + 1 steps after S, the last pre-cursor tap.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block; dll_core and pulse_dll only connect blocks |
| rtl/ | pulse_map in SystemVerilog |
| benches/ | ngspice decks of the lock, pulse, DNL and stability benches |
| scripts/ | measurements (Tcl), the DNL secant search and the pulse_map synthesis |
| tests/ | tests of the measurements and the exhaustive pulse_map bench; test inputs in tests/cases/ |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| doc/ | design review and design failures |
