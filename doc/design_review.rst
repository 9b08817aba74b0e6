Design review
=============

The plan of the pulse-position generator was reviewed before any circuit was
drawn, by reading and hand calculation only. Each finding below names the case
that broke the plan, how serious it is, what changed, and the bench, row or
printed figure that covers it. A second review of the plan raised three more
cases (C1 to C3 at the end). Rows are the sign-off rows of
``signoff/pulse_dll.toml`` and its included limits; project rows are marked
as such.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The line copied the reference duty to every tap, so at 45% duty an
       AND-NOT combiner ended a 16-step pulse 1.6 LSB early.
     - serious
     - Duty latch in ref_receiver, set by ref and reset from the output of
       cell 8, four cells ahead of phi12 to make up for the reset path's own
       delay at 400 MHz, and (after C2) an edge combiner that uses rising
       edges only.
     - pulse bench at 55% duty with W = 15 and 16 (function rows); lock bench
       at 45% duty
   * - R2
     - Guard taps phi11 and phi23 left a band near 1.4 T where neither flag
       was set, and a start from the slow rail stopped there.
     - serious
     - Guard samples phi11 (long, priority) and phi19 (short), which switch at
       1.14 T and 0.89 T with restored duty.
     - lock_range from the slow rail (start = +1) at every corner
   * - R3
     - A detector pair in triode joined sum_p and sum_n through about
       2 kOhm, and the resulting leak needed 18 ps of static error at ff_hot.
     - serious
     - Common-gate cascodes between each pair and the summing nodes.
     - static_phase_error at 200 MHz at ff_hot; ``sum_diff_mv`` printed by the
       lock bench
   * - R4
     - With NMOS and PMOS pairs both on S and E, zero common-mode charge
       needed Ip = In/2, and a saturated detector then moved the summing nodes
       23 mV a cycle against an 80 mV margin.
     - serious
     - PMOS pair on S_n and E_n with crossed drains, so both pairs conduct
       together with In = Ip; a slow common-mode loop trims mismatch only.
     - project row summing_node_excursion (``sum_cm_excursion_mv``, 80 mV);
       project row detector_cm_phase_margin
   * - R5
     - With post at phi33 the detector saturated at half rate on the fast
       side, and a 200 MHz start from the fast rail took about 240 ns.
     - serious
     - post = phi35 with five post-cursor cells, 4 steps either side of E.
     - lock_range, static_phase_error and control_ripple from the fast rail
       (start = -1); ``lock_time_ns`` printed for every start
   * - R6
     - The simulation budget assumed a free time step; the accuracy a 5 ps
       step gives would have cost about 41 CPU minutes a lock run.
     - serious
     - Maximum step T/125, 60-period runs, taps loaded by the gates they drive
       only.
     - accuracy run of the DNL bench against a 1 ps step; CPU time of every
       bench in the README; CI time
   * - R7
     - Planted faults caught by lock rows rerun 18 lock runs each, past the CI
       limit.
     - serious
     - Faults aim at short rows (integrator phase margin, model agreement,
       logic bench, LVS).
     - [[fault]] entries, not built yet (pending)
   * - R8
     - Loop gain counted one pair; with both pairs it reached 0.61 at ff_hot
       and overshot by about 40%.
     - minor
     - G = 0.3 at the largest-gain corner; every pole above 100 MHz in the
       lowest band.
     - project row lock_overshoot (``overshoot_pct``, 10%)
   * - R9
     - An NMOS transconductor can only sink, so the fine current flowed the
       wrong way into the vbn diode.
     - minor
     - PMOS mirror in starve_bias turns the sunk fine current around.
     - DNL search reaching D = T; lock runs from both rails
   * - R10
     - A 250 ns lock run could not show the 400 ns lock-time limit.
     - minor
     - Runs of 60 reference periods with a 10-period measurement window.
     - lock_time
   * - R11
     - A fine range of 0 to 1 times the band current gave no margin over the
       corner spread.
     - minor
     - Fine current up to 1.5 times the band current.
     - lock_range at 200 and 400 MHz at every corner; 150 MHz stretch rows
   * - R12
     - Feedforward contention was missing from the power budget.
     - minor
     - Cell power budgeted from its simulated supply charge.
     - power row
   * - R13
     - The static-error budget was given at one frequency only.
     - minor
     - Budget stated at 200 and 400 MHz.
     - static_phase_error at 200 and 400 MHz
   * - C1
     - With enable low and the 200 MHz band selected, a 400 MHz reference
       can leave the duty latch set with every tap high, so phi12 never rises
       again and the loop never starts.
     - serious
     - The latch is cleared while enable is low, and a reference edge that
       finds it still set with its reset tap high clears it.
     - block runs made while designing, outside the project's benches, of
       ref_receiver and the line started with the latch set and
       every tap high (cleared 250, 341 and 228 ps after the first reference
       edge at tt, ss_cold and ff_hot); the lock run that starts from that
       state is not built yet and stands on the open-items list
   * - C2
     - The duty latch's reset path (tap buffer and latch) lengthens the high
       time by a fixed delay, so a 16-step pulse from an AND-NOT combiner has
       no slack, and moving the reset tap only fixes one frequency.
     - serious
     - The edge combiner places both edges from rising tap edges through
       matched paths, so tap duty places no edge.
     - project row function_200mhz (pulse bench at 200 MHz) beside the
       400 MHz function rows
   * - C3
     - A pulse that is swallowed (W = 1 at ss_cold) adds no edge, so it adds
       no error and the function row could pass.
     - serious
     - The pulse figure requires one full-swing pulse every period in every
       code window, and reports 16 LSB otherwise.
     - ``edge_error_lsb`` and ``missing_pulses`` of the pulse bench; tests of
       the edge measurement

Acquisition at every corner
---------------------------

Lock runs of the first build at ss_cold and ff_hot broke the band plan (cases
K1 to K5), and the revised acquisition plan was read once more by a reviewer
who worked cases at the limits, at mode changes and on errors (A1 to A5).
Where a case is not closed yet, the open-items list says so with its figures.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - At ff_hot the lock point of both bands lay on the flat end of the
       transconductor: vbn moved by less than 1 mV between -0.5 V and full
       steering, and the loop crept for 40 periods with 50 ps of error.
     - serious
     - Band and fine currents set from the tuning table, with the
       transconductor's full-steering voltage covering the integrator's
       swing, so no flat zone lies inside it.
     - ``make tuning`` (``tuning_lock_position``, ``tuning_flattest_slope_ratio``);
       lock runs from reset at ff_hot
   * - K2
     - At ss_cold the slow rail made D = 1.82 T at 400 MHz and 2.03 T at
       200 MHz. The latch's reset path, with its resistor one-shots, held the
       line input high for 0.9 T, S pulses were lost, neither guard flag was
       set, and the loop locked on two periods.
     - serious
     - Short reset path without one-shots, and guard taps chosen with the
       reset tap so that the long flag covers every D from 1.15 T to 2 T.
     - lock_range from the slow rail (start = +1) at ss_cold
   * - K3
     - At ss_cold and 200 MHz from reset the same deck ended at T or at 2 T
       depending on the saved nodes, because the latch, guard and detector
       acted while the bias was still settling.
     - serious
     - Detector and guard held off until the line has carried a few S edges
       after enable.
     - lock run at ss_cold and 200 MHz from reset with the maximum step at
       T/125 and at T/100
   * - K4
     - At a fixed control the line was 1.89 times slower at ss_cold than at
       ff_hot, more than one corner's whole tuning range allows.
     - serious
     - Cell switches sized for at least three times the starve current at
       ss_cold, keepers and feedforward contention kept weak.
     - ``make tuning`` at the three corners
   * - K5
     - At 200 MHz from the fast rail at tt a fixed guard current overshot
       the detector's window near lock, where the line's delay per volt is
       five times that near the rail.
     - serious
     - Guard current copied from the starve current, so its slew follows the
       line.
     - lock_range and project row lock_overshoot from the fast rail
       (start = -1) at 200 MHz
   * - A1
     - The cell's spread target and the band-centring rule could not both
       hold: a line spreading by 1.4 put ff_hot's lock 9.5% from the slow
       rail.
     - serious
     - Acquisition widened to about 2 T with a short latch reset path, D = T
       in the middle 80% of the control's linear range, spread target 1.5.
     - ``make tuning`` at each corner; lock runs from both rails
   * - A2
     - A factor of three in delay per volt between corners put the loop gain
       at 0.033, and a 200 MHz start then needed about 120 periods.
     - serious
     - G = (In + Ip) KDL / Cint kept between 0.12 and 0.3 from the tuning
       table, with a detector current that copies the starve current.
     - lock_time and project row lock_overshoot at every corner
   * - A3
     - The duty latch could stick with every tap high after a supply ramp.
     - serious
     - Enable low clears the latch, and a reference edge that finds it set
       with its reset tap high clears it.
     - stuck-latch start of the lock bench at each corner
   * - A4
     - W = 16 rose late because the reset path stretches the tap duty past
       50%.
     - serious
     - The edge combiner places both edges from rising tap edges.
     - function rows with W = 15 and 16 at 400 MHz and project row
       function_200mhz
   * - A5
     - A reference gap threw the loop out of lock: the last edge opens the
       window with E and no following S, and on the restart the idle line
       reads short.
     - serious
     - The detector acts only on a window that a fresh S edge has reached,
       and the guard only on a flag that two successive S edges agree on.
     - lock run at tt with a ten-period reference gap after lock

Status of cases K1 to K5 and A1 to A5 after the resized cell and the acquisition changes,
from the signoff sim runs of the circuit of commit 420cca2 (lock runs LOCK-1, stuck-latch
runs LATCH-1, gap runs GAP-1 and GAP-2, step run STEP-1, tuning runs TUNE-1), outside CI:

- K1, K2 (flat lock point at ff_hot, lost S pulses at ss_cold): no harmonic lock at any
  corner, and no S pulse lost later than seven periods after enable (read from every
  LOCK-1 run); ff_hot still ends at 0.988 to 0.993 T at 400 MHz, at the end of the
  integrator's swing. Open, with three recorded attempts.
- K3 (outcome from reset depends on numerical noise): the ss_cold 200 MHz start from reset
  ended at D/T 0.99793 with 15.3 ps of error at T/125 and at 0.99782 with 15.3 ps at T/100
  (STEP-1), the same state. Closed.
- K4 (corner spread): 1.63 at zero control against the target 1.5; the cell's unstarved delay
  is the cause (design failures). Open.
- K5, A2 (guard slew and loop gain): both rails at 200 MHz lock at tt; the delay per control
  volt times the lock current still differs by a factor of 2.9 between ss_cold and tt at
  400 MHz (TUNE-1). Open at 400 MHz.
- A3 (stuck latch): the start with the latch set and every tap high locks at 200 MHz at tt,
  ss_cold and ff_hot (D/T 0.99894, 0.99818, 0.9986; LATCH-1). Closed; project row
  latch_recovery.
- A5 (reference gap): with the gap after lock (period 55, run GAP-2) the first error after
  the restart is -30 ps, because vbn and vbp drift by about 4 mV while the line is idle, and the
  last ten errors stay within 7.5 ps. Closed; project row reference_gap. The first gap run
  (GAP-1) began the gap at period 35, before lock, and read 29.5 ps.

Drawn line in the loop
----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Every loop bench simulates the schematic line, whose wiring estimate is
       far below the drawing's, so the loop cannot lock on the drawn line at tt.
     - serious
     - Wire loads from the drawing's extraction; not built yet.
     - open item extracted_line_in_loop
