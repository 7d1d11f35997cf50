Design review
=============

The plan was reviewed before any circuit was drawn. Reviewers who had no part in the plan worked concrete
cases through it by hand and reported only faults that they could show. A second reading of the revised plan
found R9 and no serious fault. The first circuit was then reviewed by running it (R10 to R17), a second
reading of the plan gave three more cases (R18 to R20), and the repairs brought two more (R21, R22). A review of
the whole-circuit runs found that they read the loop's DC balance whether or not the loop could hold it (R23 to
R28). The table
keeps each finding, the fix that the plan now carries, and the bench or test that covers it. A cover marked *not built yet* is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At 40 uA VEA sits below the sawtooth base, pwm is low when ca rises, and gating that only cleared at the fall
       of ca left the PFET on for the whole window plus 4.3 ns in reverse (114 mA reverse peak).
     - serious
     - ga is set at the rise of ca only while pwm is high, and cleared by the fall of pwm or ca, never less than
       1.5 ns after the start of the window. A half-cycle that starts with VEA below the base is skipped.
     - ``ctrl_gating`` bench on the transistor netlist of ``ocarect_ctrl`` (skip when pwm is low at the rise of ca,
       pulse width when pwm falls 0.3 ns after it, clear by the fall of cb). ``reg`` prints ``ended_by_window``, the
       half-cycles ended by the fall of ca or cb. The SystemVerilog logic bench with the 0.1 ns case is *not built yet*.
   * - R2
     - The shortest conduction (about 1.8 ns, starting d_on after t1) carries 50 to 250 pC, and 40 uA needs 1.5 pC a
       half-cycle, so the averaged relation asks for a negative width and a 40 uA phase margin had no meaning.
     - serious
     - Two regimes: skipping below 2 to 7 mA, width control above. The 40 uA benches start with VEA at the base.
     - ``reg`` at 40 uA prints ``conducting_pct`` and ``packets`` on transistors. The model's 40 uA point
       (``model_loop``) is *not built yet*.
   * - R3
     - A constant-gm ramp current spreads the sawtooth slope 27:1 over corners, so a clamp fixed in volts either
       starves the 10 mA load at ff_hot or runs past t2 into reverse current at ss_cold.
     - serious
     - The pseudo charge pump trims the ramp current at every reset so that the ramp spans the window, and the
       clamp limits the fraction to 0.48. The bias comes from VREF across an rppd resistor.
     - ``sawtooth_trim`` prints the ramp's top error and the trim's settling at each corner. ``step`` at 3.0 V at
       every corner. The run with VEA held at the clamp is *not built yet*.
   * - R4
     - A 5 MHz OTA puts its closed-loop pole near the crossover that the step needs (26 to 45 degrees), and a lower
       gain leaves a 46 mV error that decays in 24 us.
     - serious
     - Kp of about 20, integral zero near 30 kHz, crossover 100 to 300 kHz, OTA GBW of at least 30 MHz and 60 dB.
     - ``erramp_ac`` prints ``pm_deg``, ``gbw_mhz`` and ``gain_db``. ``step`` prints ``settle_us`` at every corner.
       ``model_loop`` is *not built yet*.
   * - R5
     - An open-loop point with 1 uF on VOUT settles with 38 to 59 us, so a 10 us point reports its initial
       condition, and settling every point breaks the CI time.
     - serious
     - The sweep uses 10 nF on VOUT and 3 us a point. A full-circuit run stays within 15 s of CPU for each
       microsecond of carrier.
     - Every whole-circuit bench prints ``cpu_s``, and doc/design_notes.md records it. The sweep bench is
       *not built yet*.
   * - R6
     - The 10 mA charge comes in a 3.2 ns pulse near 136 mA, so the switches lose about 4 mW, not 2.5 mW, and input
       power taken at the source would count the tank's 3 mW.
     - moderate
     - Budget restated from the pulse shape (78 % typical, 75 % ff_hot). Input power is taken at the rfa and rfb
       pins, plus VDD.
     - ``tests/test_measure.py::test_efficiency_counts_pins_not_tank`` (a tank branch that must not count).
       ``reg`` ``eff_pct`` at 3.3 V and 10 mA at every corner.
   * - R7
     - The constant-gm bias moved every comparator current 0.26 to 5.6 times over corners.
     - moderate
     - Bias from VREF across rppd through a feedback amplifier.
     - ``bias_ac``, ``bias_start``, and ``reg`` ``pctrl_uw`` at every corner.
   * - R8
     - The off PFET's gate sits at vmax while its terminal is clamped slightly below VSS, about 3.5 V at 3.4 V peak,
       against 3.6 V.
     - watch
     - No change.
     - ``stress`` at 3.4 V and both loads, every corner, over every terminal pair of every device. Since the active
       selectors keep vmax at the terminal's peak it misses at 10 mA (3.69 to 3.79 V), which is open.
   * - R9
     - At 40 uA the loop only adds charge, so a run seeded at 2.500 V reads 2.4997 V after 8 us even when an OTA
       offset has moved the true level to 2.475 V and no packet ever comes.
     - moderate
     - Every whole-circuit run first finds its own level in the same deck: a bench servo holds vout at a set
       offset plus vea, and its operating point gives the VOUT at which this circuit's error amplifier balances.
       The transient starts from that operating point, at 40 uA with vea at the ramp base. ``reg`` fails as
       unsettled unless its mean VOUT lies within 3 mV of the VOUT at which the integrator stops drifting, and
       fails when vea stays more than 20 mV below the ramp base (on its bottom rail). A window with no packet is
       no failure.
     - ``tests/test_measure.py`` (``test_unsettled_integrator_fails``, ``test_low_settled_sample_passes``,
       ``test_vea_on_rail_fails``). The planted 8 mV offset fault is *not built yet*.
   * - R10
     - ``reg`` seeded VOUT at 2.500 V and averaged 1 us of a 2 us run. With no delivery VOUT falls only 10 mV/us at
       10 mA, so a circuit whose true level is 2.58 V read 2.51 to 2.55 V and passed.
     - serious
     - Each run starts at its own level (R9) and fails as unsettled unless its mean VOUT lies within 3 mV of the
       VOUT at which the integrator stops drifting and drifts less than 2 mV over the window.
     - ``test_unsettled_integrator_fails`` (a level 80 mV high that a short run would pass), ``test_drift_fails``.
   * - R11
     - A 40 uA mismatch sample whose level lies more than about 7 mV below nominal started above its own level, got
       no packet and failed, while one 80 mV high passed.
     - serious
     - As R9 and R10. No packet alone is no failure.
     - ``test_low_settled_sample_passes`` (a good sample 15 mV low).
   * - R12
     - Settling was taken against the last microsecond, so an output that falls 60 mV after the step and stays there
       read 60 mV of undershoot and passed.
     - serious
     - ``step`` takes its band about the settled level before the step, and fails if VOUT is not back within 25 mV
       of that level at the end of the record.
     - ``test_step_without_recovery_fails`` (a flat 60 mV drop, and a recovery still 30 mV low at the end).
   * - R13
     - Efficiency left out the energy going into the 1 uF output capacitor: 64.2 % printed against 68.2 % at tt.
     - serious
     - Output power is taken from the current out of the vout pin (ammeter ``vpout``), which includes the
       capacitor's C V dV/dt.
     - ``test_efficiency_counts_output_capacitor`` and ``test_load_current_alone_misreads_the_case`` (a ramping
       VOUT whose load-current figure is 2 points off).
   * - R14
     - The fixed-gate vmax selectors conducted from vmax into the clamped terminal: 7.2 mW of 12.4 mW loss at tt,
       3.3 V and 10 mA, and 9 to 18 mW at 40 uA and 3.4 V.
     - serious
     - Each selector is an active diode. A common-gate comparator on vmax holds the switch's gate at vmax until its
       own terminal stands 34 to 50 mV above vmax, so no selector conducts into a terminal below vmax. Gating each
       selector from the opposite terminal was simulated and failed, because both terminals sit near ground at every
       crossing and vmax emptied into them.
     - ``stage_off`` (net current into VOUT with both PFETs off within 20 uA at 3.4 V, every corner), and
       ``reg`` ``loss_mw`` at 40 uA held to 1.5 mW at 3.0 and 3.4 V and every corner.
   * - R15
     - A quarter of the whole-circuit runs stopped with "timestep too small".
     - serious
     - The stops were NaN from PSP evaluations at Newton iterates of 1e6 V, after a latch (the gating latch or a
       level shifter) passed its switching point within one long step. The kit's PSP has no Newton limiting, and
       ngspice starts the next attempt from the NaN iterate. The whole-circuit runs use KLU with a 0.1 ns step
       ceiling, and the level search's operating point uses Sparse 1.3.
     - Every whole-circuit run of CI. doc/design_notes.md records each attempt and the decks that judged it.
   * - R16
     - A whole-circuit run cost about 200 s of CPU a microsecond of carrier, against 15 s in the plan.
     - serious
     - chgtol 1e-13 with KLU and the 0.1 ns ceiling takes 30 % fewer iterations at the same accuracy, and runs that
       start from a consistent operating point at their own level are shorter (``reg`` 0.65 us). The cost is set by
       273 PSP instances at about 12.6 us an evaluation and about 1200 time points a carrier period, so a run
       still costs 160 to 230 s a microsecond, and the item stays open.
     - ``cpu_s`` of every whole-circuit run, and the CPU table in doc/design_notes.md. Open in ``signoff/pending``.
   * - R17
     - ``make demo`` printed its figures and then failed on a missed row, and the pending list and this table
       claimed covers that did not exist.
     - minor
     - ``make demo`` judges only that its figures were printed. The texts were corrected.
     - ``make demo``.
   * - R18
     - With vmax held within 0.2 V of VOUT by a switch, every half-cycle at 40 uA and 3.4 V would return about
       20 pC from vmax to VOUT (0.54 mA), which the skipping loop cannot remove.
     - serious
     - vmax is bounded from below only, and no path leads from vmax into VOUT. The start-up device conducts only from
       VOUT into vmax.
     - ``stage_off``, as R14.
   * - R19
     - Settling to the last value of the record passes an output that never recovers.
     - serious
     - As R12.
     - As R12.
   * - R20
     - A 40 uA mismatch sample cannot reach its own level within a short run if it starts above it.
     - serious
     - As R9.
     - As R9 and R11.
   * - R21
     - With vout, vea and the integrator node forced by initial conditions, the OTA's inner nodes were not
       consistent and vea jumped 50 to 140 mV at t = 0. At 40 uA that fired packets until vea fell back, so ff_hot
       mismatch sample 2 rose 3 mV without a counted packet and failed as unsettled, and at 10 mA each run needed a
       0.3 us first run to find its vea.
     - serious
     - The servo stays on in every operating point, including the transient's own, and a PWL source cuts it 1 ps
       after t = 0. The tank's inductor is preset to its steady-state current.
     - ``reg`` at every corner and mismatch sample.
   * - R22
     - After the selectors became active diodes, vmax followed each terminal's peak, and the level shifter's
       a_shift node was coupled 0.49 V below ground through the latch PMOS's gate when a_shift_n fell, so the latch
       PMOS saw 3.69 to 3.79 V at 3.4 V and 10 mA against the 3.6 V limit.
     - serious
     - 54 fF of cap_cmim on a_shift and b_shift holds them near ground through the flip (3.45 V at tt, 3.51 V at
       ff_hot, 3.55 V at ss_cold, 3.4 V and 10 mA).
     - ``stress`` at 3.4 V and both loads, every corner.
   * - R23
     - At 40 uA every run started vea at vbase, 12 to 23 mV below the skip threshold, while VOUT sank about
       0.06 mV/us, so no window held a packet (none of the 30 40 uA runs of CI), the capacitor fed the load, and the
       skip regime never ran on transistors. The rule that a 40 uA window without a packet fails had been dropped.
     - serious
     - A first run at 5 mA, which the smallest packets serve with skipped half-cycles, finds the sample's own
       threshold, and the run measured starts vea 8 mV above it, so the window opens on a burst of packets that the
       loop ends. At ff_hot and 3.0 V the smallest packet carries only about 4.9 mA, so 5 mA is served by the
       conduction angle there, and two mismatch samples burst too long (open in ``signoff/pending``). A window at a load below 1 mA fails without packets and half-cycles skipped after them. Its loss
       is scaled from the burst to the load's packet rate.
     - ``reg`` at 40 uA prints ``packets`` and ``skipped_after_burst`` at every corner and sample. The synthetic
       40 uA records without a packet, or without a skip after it, fail (tests/test_measure.py).
   * - R24
     - A 10 mA window that cannot carry its load passed: a record delivering 7 mA with vea on its clamp met the
       drift test. CI's own 10 mA windows at 3.3 V delivered 11.1 to 12.0 mA, so their efficiency was taken off
       steady state.
     - serious
     - ``reg`` prints the mean current out of the vout pin less the load (``excess_ma``) and vea's distance below
       its clamp (``vea_headroom_mv``). A window more than 1 mA off the load (one packet over the window where
       half-cycles are skipped) or within 20 mV of the clamp is unsettled. A first run of 0.45 us corrects vea's
       start from the current, the integrator's move and VOUT's offset.
     - The synthetic deficit record fails. ``reg`` at 3.0 V and 10 mA prints both figures at every corner and
       sample.
   * - R25
     - ``step`` ended 1.4 us after the edge while VOUT still fell, so ``step_undershoot`` understated the droop, and
       ``settle_us`` = 0 came from a record that held neither the lowest point nor any recovery. ``model_step``
       compared the two droops 1.4 us after the step.
     - serious
     - The step runs 4.5 us at 3.4 V, 5.5 us at 3.0 V and 14.5 us at ss_cold and 3.0 V, where the shortest gate
       pulse carries just under 10 mA and VOUT turns 9.4 us after the step. A record whose lowest point (the lowest
       mean over one carrier period) falls in the last fifth of its span after the step fails. The undershoot is taken at the lowest
       point, ``settle_us`` only from a record that holds it, and ``model_step`` compares the lowest points of the
       model and of its transistor step.
     - A synthetic step whose lowest point falls in the last tenth fails (tests/test_loadstep.py). ``step`` and
       ``model_step`` at every corner.
   * - R26
     - No bench stepped the load down, and ``stress`` looked at two steady periods only, at 40 uA with no packet.
       The worst pair was 3.53 V at ss_cold against 3.6 V.
     - serious
     - ``release`` steps 10 mA to 40 uA in 100 ns at 3.0 and 3.4 V and prints the overshoot, vea's lowest value and
       the time to the first packet after the release, or the span without one when the record holds none. A row
       holds the peak inside the output window (2.575 V). ``stress`` runs at 3.4 V from each load through the edge
       to the other and keeps every node from 0.3 to 0.7 us.
     - ``release`` and ``stress`` at every corner.
   * - R27
     - Every run started the ramp trim at 0.44 V, where the sawtooth settles at 0.337 V (ff_hot, 17.4 ns window)
       to 0.536 V (ss_cold, 13.8 ns), so the ff_hot windows were taken while the trim still acquired. Under mismatch
       the settled trim moves by a further -30 to +45 mV.
     - serious
     - The trim starts one step above the corner's fit, and the first run replaces the fit with the sample's own
       settled value. ``reg`` prints the trim's movement between the window's ends (``vctl_move_mv``) and fails a
       window that moves more than two of its own steps (``vctl_steps``).
     - ``reg`` at ff_hot and 3.4 V, every sample. The synthetic walking trim fails.

   * - R28
     - ``line`` compared two operating points, one at each amplitude, so it never changed the amplitude.
     - minor
     - One run at 10 mA holds 3.0 V, ramps the amplitude to 3.4 V in 1 us and holds it. The levels before and
       after the ramp must each pass ``reg``'s checks, and the largest excursion in between is printed
       (``excursion_mv``). The error that the ramp leaves decays with the integral zero (about 6 us), so the run
       lasts 8.15 us.
     - ``line`` at every corner.
