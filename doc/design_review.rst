Design review
=============

The plan was reviewed before design work by reviewers who saw only the requirements and the plan, a
second reading of the plan added six cases, and a review of the first closed loop added five more. Each row below gives the failing case, how serious it is, the fix
in the design, and the test or run that covers it. A row whose test is not built yet names the part that will
carry it. Figures are in the README and come from the runs named there.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Tap 0 was the gate's VDD edge and tap 8 a slow ``vreg`` edge, so the two restorers fired about 17 ps
       apart at ff_cold and 3 GHz. Bypass also took the interpolator's stopped tap 0.
     - serious
     - A lead ``dll_stage`` makes tap 0, every tap has the same restorer and fan-out, ``ph[7:0]`` have their own
       buffers, and bypass takes the receiver's ungated clock in ``dll_outbuf``.
     - ``loop`` bench static phase error at every corner, between the stage outputs and between the detector
       restorers. The spacing bench and the bypass run on transistors are not built yet.
   * - 2
     - A band search deciding at ``vmid`` only set ``search_fail`` for an input that the next band covers.
     - serious
     - End checks at ``vhi`` and ``vlo`` that move one band each way at most once.
     - ``logic`` bench cases at every band edge ±2% around the model with the typical fit. The model bench at
       every corner runs its cold start through the same logic.
   * - 3
     - The early/late flop sampled on the raw input, 20 to 40 ps ahead of restored tap 0, and the bit aliases
       outside half a period to 1.5 periods.
     - serious
     - The flop samples restored tap 8 on restored tap 0, ``fl_active`` counts as too slow during the search,
       and the fastest band stays above 125 ps.
     - ``line`` bench ``delay_floor_ps`` (row ``line_delay_floor``). The early/late threshold bench is not built
       yet.
   * - 4
     - A PFD released with the delay below half a period, or with an old edge in the line, paired the wrong
       edges and pinned the line at its shortest delay.
     - serious
     - Every release restarts an empty line. The gate opens in the input's low phase and the reference input
       opens one cycle later, so the first pair is reference edge n+1 against tap 8 of edge n.
     - ``pairing`` bench, restarts from 0.6T and 1.4T (row ``pairing_wrong_direction``), and the model's
       ``relock`` row.
   * - 5
     - Entering standby stopped tap 0 in the cycle that ``pfd_en`` fell, so DN latched and emptied the filter.
     - serious
     - Disable acts at once, only the enable is retimed, and ``pfd_en`` falls one divided cycle before the gate
       shuts.
     - ``dll_pfd`` resets at once on ``en`` low, and the ``logic`` bench checks the order of ``pfd_en`` and
       ``line_en`` on every entry (planted fault ``logic_standby_gate_order``). The standby run on transistors
       is not built yet.
   * - 6
     - The plan's loop gain range came from the continuous-time bandwidth and a pump current set by a
       resistor, so the sampled loop left its bandwidth limits at ss_hot and ff_cold.
     - serious
     - The pump current is mirrored from the regulator's replica and scaled by band, and the model computes
       the sampled loop's bandwidth.
     - ``line`` bench prints K times I_CP and the loop factor beta at ``vlo``, ``vmid`` and ``vhi`` in every band.
       The model bench prints the bandwidth of the model's simulated response at 3 and 4 GHz.
   * - 7
     - Nine long runs of the whole deck would not fit in CI's time.
     - serious
     - The loop bench starts near lock and runs 48 cycles, and a corner over 30 minutes uses the two-run form.
     - ``loop`` bench prints ``cpu_s``. The README records it with the CI wall time.
   * - 8
     - A fixed 2.5 GHz below-range input could still lock at ss_hot.
     - serious
     - The below-range case uses a period 20% above the longest delay measured at that corner.
     - Model bench, row ``below_range``.
   * - 9
     - At ss_hot the pump's source and sink lose headroom, so up/down mismatch and reset overlap grow.
     - serious
     - Reset overlap at most 10 ps at ss_hot, mismatch at most 10% at every lock point, and a replica trim
       branch if the pump bench shows more.
     - ``pump`` bench (row ``pump_mismatch``). The PFD overlap bench is not built yet.
   * - 10
     - A band too slow at ``vhi`` held force-up for ever.
     - serious
     - Force-up has a 64-sample timeout that moves the search one band faster.
     - ``logic`` bench case ``override_slow``.
   * - 11
     - In a quiet lock the early/late bit stays on one side, so a balanced-count detector never locks.
     - minor
     - Lock after one sign change or 64 unchanged samples.
     - ``logic`` bench case ``lock_window`` and the model's cold start. Second-review cases 2 and 3 change this
       rule.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A reference enable retimed to the input's low phase could open while restored tap 0 was still high, so
       the PFD took the level as an edge and paired the wrong edges after a restart.
     - serious
     - The enable is retimed inside ``dll_pfd`` by a flop clocked on the falling edge of restored tap 0, and
       tap 0 rests low with the gate shut, so the first reference edge is always n+1.
     - ``pairing`` bench, restarts from both sides of one period.
   * - 2
     - With the early/late bit resting on the side held at lock, a loop saturated 40 ps slow never counts 16
       opposite samples and keeps reporting lock, while a 1 ps drift across the flop's threshold gives a false
       loss of lock.
     - serious
     - A window comparator (``dll_vwin``) tells the logic when ``vctrl`` has left the pump window. Lock is
       declared only inside it and lost after 16 samples outside it on either side, or on ``fl_active``. A bit
       resting on one side never drops lock.
     - ``window`` bench (row ``window_threshold``) and ``logic`` bench case ``lock_window``.
   * - 3
     - Lock is claimed after 64 unchanged samples on an overridden band, or after a bypass that cut the first
       search short, although no search proved an equilibrium.
     - serious
     - An overridden band gets the ``vhi`` and ``vlo`` checks first, and leaving standby or bypass runs the
       search when none has completed.
     - ``logic`` bench cases ``override_fit``, ``override_slow`` and ``standby_in_search``.
   * - 4
     - After a long standby the filter can drain below the line's working range and the loop cannot restart.
     - serious
     - Standby and bypass time is counted, and beyond the time the filter is shown to hold it is preset to
       ``vmid`` in the kept band before the restart.
     - The model bench measures the filter's leakage at each corner (3.5 nA at ss_hot, a hold of 213 ns), and
       the logic presets ``vmid`` inside the hold after 64 divided cycles. ``logic`` bench cases
       ``standby_1us`` and ``standby_20us``.
   * - 5
     - A band chosen in the middle of an overlap has about 1% of delay to its window edge, less than the drift
       from -40 to 125 C in run mode, and nothing selects another band.
     - serious
     - Measure the drift at a fixed band, move the search's check levels inside the window by it, and widen the
       overlap to match.
     - The drift was measured on transistors (45 to 61 ps at ``vmid``, 18 to 20%). Checks moved inside by it
       leave a gap between bands 0 and 1 and no band reaching 4 GHz at ss_hot, so the checks stay at the
       window's ends until the bands widen. Open, listed in ``signoff/pending``.
   * - 6
     - A time constant fitted to a 10 ps input step reads one cycle for loop factors of 0.15 and 0.30, because
       tap 0 and tap 8 both move after the first cycle.
     - serious
     - Fit only the line delay's decay after the first corrected cycle, with a step large enough to resolve it,
       and test the fit with two known loop factors.
     - ``compare`` bench (row ``model_agreement``), whose fit is tested on loop factors of 0.15 and 0.30.

Review of the first loop
------------------------

The netlists, benches and CI waveforms of the first closed loop were read as at a design review, with short
single-block runs at ss_hot to confirm each case.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - At ss_hot the loop was within 4 ps after 48 cycles but still ringing, because the regulator's
       ``vctrl``-to-``vreg`` pole near 80 MHz sat inside the loop's 100 to 140 MHz.
     - serious
     - The output capacitor is 2.6 pF in series with 70 ohm instead of a bare 10 pF, and the reference divider
       is flat to a few GHz, so the regulator's own pole moves far above the loop.
     - ``regulator`` bench (rows ``regulator_bandwidth`` and ``regulator_phase_margin``) and ``lock_corners`` at
       ss_hot.
   * - 13
     - Restored tap 0 drove the PFD, the early/late flop, a phase buffer and the interpolator's pass-gate
       muxes, while tap 8 drove no interpolator input. The tap 0 restorer's delay moved about 2 ps with the
       code at ss_hot, and the static error with it.
     - serious
     - Detector restorers on taps 0 and 8 with identical loads feed only the PFD and the early/late flop. Output
       restorers of identical fan-out drive the phase buffers and buffered interpolator and false-lock inputs,
       and every stage output carries the same load.
     - ``tapskew`` bench over all 64 codes (row ``detector_tap_skew``) and the ``loop`` bench's error between
       ``d0`` and ``d8``.
   * - 14
     - The false-lock detector sampled tap 4 on tap 1's rising edge, so its threshold followed the tap duty
       and came within 12.5 ps of lock at ss_hot.
     - serious
     - Toggle flops on taps 0 and 6, cleared while the gate is shut, are compared on rising edges only, so the
       threshold is 4T/3 for any duty.
     - ``falselock`` bench at 40%, 50% and 60% duty (row ``falselock_threshold``).
   * - 15
     - The line bench judged the window at fixed levels, while the bias scales with the supply, so the
       margins at both ends and ff_cold's loop factor were misjudged.
     - serious
     - The line and pump benches take ``vlo``, ``vmid`` and ``vhi`` from an operating point of ``dll_bias``
       at each corner, and print every lost point and every loop factor.
     - ``line`` and ``pump`` benches at every corner.
   * - 16
     - The loop bench searched its preset only within ``vmid`` ± 0.1 V, so ff_cold at 3 GHz had no run.
     - serious
     - The preset search covers the whole window in every band and starts 20 ps on the side that the band
       leaves room for.
     - ``lock_corners`` and ``static_phase_error`` at ff_cold and 3 GHz.

Review after the logic and the model
------------------------------------

The cells, the benches and a whole run of a clean clone were read again as at a design review, with a DC
run of the regulator over 40 seeds and a loop run with a step on VDD. Rows 17 to 25 come from that reading and
rows 26 to 30 from a second reading of the plan as it changed. Rows 17 to 19 and 25 to 28 change circuits, and
their covering rows are built here where they are measurements (``spacing_seeds_locked``,
``interp_first_edge``) and listed in ``signoff/pending`` until the circuit changes land.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - The tap restorers are ratioed shifters whose output flips on the difference of two nearly equal
       currents, so under 10 mV of threshold offset one interval's sigma is 2 to 2.4 ps and the worst of 20
       seeds is 7 to 11 ps. The detector restorers' offset is static error that the loop bench never sees.
     - serious
     - A PMOS input pair with its own tail and resistor loads, so the restorer switches where ``inp`` crosses
       ``inn``, with its matched devices as repeated one-fin instances. The stage's edge devices are one-fin
       instances, and each phase pin has the kit buffer's devices built from one-fin instances.
     - ``spacing`` bench at every corner (row ``phase_spacing``, wrap interval included). The detector tap skew
       is timed from each tap's crossing of its halves (``interp`` bench, ``tests/test_interp.py``).
   * - 18
     - The regulator doubles its own offset and its matched devices are single instances, so ``vreg`` at the
       nominal lock has a worst of 116 to 134 mV over 40 seeds, and some seeds cannot lock in the window.
     - serious
     - The amplifier compares the reference with ``vreg`` less a follower's Vgs, so its offset reaches ``vreg``
       about 1.2 times instead of twice, and it is a five-transistor amplifier whose matched devices are
       repeated instances. The range is held with the row's 30 mV referred to ``vctrl`` off each end.
     - ``regoffset`` bench (row ``regulator_offset``) and ``spacing`` bench (row ``spacing_seeds_locked``) at
       every corner.
   * - 19
     - The top code bit switches the last mux level at once while the lower bits pass two levels, so the first
       edge after a change of ``c5`` comes 1 to 1.7 LSB early at ss_hot, and code 0 was judged on an edge that
       follows no change.
     - serious
     - Every code is judged on a held cycle and the first edge after each change is a row of its own. The
       interpolator's phase selection changes with row 26.
     - ``interp`` bench (rows ``interp_monotonic`` and ``interp_first_edge``) and ``tests/test_interp.py``, whose
       synthetic wrap edge 1.5 LSB early must be caught.
   * - 20
     - The spacing bench widened the pump window by 0.2 V and counted a seed locked above ``vhi`` as locked.
     - serious
     - A seed outside the window runs in the band the logic would pick, and a seed that no band holds inside the
       window is counted as not locked.
     - ``spacing`` bench (``spacing.seeds_unlocked``, row ``spacing_seeds_locked``) and the seed tests in
       ``tests/test_spacing.py`` (above ``vhi``, below ``vlo``, no band).
   * - 21
     - The model met ``model_agreement`` by one point at ff_cold on a fit whose line slope came from the wrong
       end of a short step, whose regulator fit sat on its search bound, and whose PFD gain was an average over
       errors larger than those near lock.
     - serious
     - Line points span the step's path, the regulator pole is fitted under the running line and a fit on a
       bound fails, the PFD gain is fitted against the error's size, and the three corners' parameters are
       regenerated with the cells' fingerprint.
     - ``compare`` bench (row ``model_agreement``, with the area time constant and the cycle-by-cycle difference
       beside it) and ``tests/test_model.py``.
   * - 22
     - The whole sign-off took 73 minutes and 7.3 CPU-hours before the spacing and interpolator benches, and
       the planted faults reran the model and interpolator benches at every corner.
     - serious
     - Faults on short benches, a short model bench, loop cycles to settling only, tap skew from the
       interpolator's own runs, reduced decks cut from the macro, KLU for transients and process counts from
       the machine.
     - ``.ci/run`` wall and CPU time, with each bench's CPU against its allowance, in the README.
   * - 23
     - Mismatch offsets were drawn in netlist order, so splitting one device redrew every later one.
     - minor
     - Each device's draw is seeded from the seed and a SHA-256 of its flattened name.
     - ``tests/test_spacing.py`` (an added device leaves every other draw unchanged, the draw does not follow
       the process's hash salt).
   * - 24
     - The interpolator bench held the line off one period, ``make crossings`` credited blocks with benches
       that hold no row of theirs, and ``make wires`` built rows from whichever corners finished.
     - minor
     - The line is held where ``d8 - d0`` is one period within 0.5 ps, each block's crossing bench is the
       shortest one that holds a row of that block, and a missing row and corner is written as an error.
     - ``interp`` bench (held delay printed, a miss fails), ``tests/test_interp.py`` and ``tests/test_sweep.py``.
   * - 25
     - The filter's gate capacitance is tied to VDD, so a 35 mV VDD step moved the locked line by 24 ps.
     - serious
     - The coupling is cancelled, keeping the capacitance shape that the loop factor needs. Not built yet.
     - Loop bench with a VDD step (row ``supply_step``), not built yet.
   * - 26
     - Switching the top code bit after the lower ones still shows the interpolator a phase half a period
       away, and in the chip the code changes at a fixed phase of ``clk_div``.
     - serious
     - One mux for the even phases and one for the odd. The bench changes the code at the logic's own timing
       at several offsets across the cycle, with 31 to 32 and 63 to 0 as named cases. The mux change is not built
       yet.
     - ``interp`` bench (rows ``interp_first_edge`` and ``interp_monotonic``).
   * - 27
     - A gate capacitor referenced to ground has the wrong shape and lets the bandwidth at 3 GHz pass a tenth of
       the input at ff_cold.
     - serious
     - The PMOS gate capacitor stays, with its channel on a quiet rail fed through a resistor. Not built yet.
     - Loop bench ``supply_step`` and the model's bandwidth rows.
   * - 28
     - The 40 mV regulator allowance is larger than the room at both ends of the range.
     - serious
     - The allowance is the ``regulator_offset`` limit over the regulator's gain measured under the running
       line. The fast end holds it. The slow end at ff_cold does not yet, and more band capacitance loses edges
       at ss_hot first (note "dll_stage: band ends for the regulator offset allowance").
     - ``line`` bench rows ``line_delay_min_offset`` and ``line_delay_max_offset``, the second pending at
       ff_cold.
   * - 29
     - Repeated instances along the line's path slow every deck that carries it, and a held cycle per
       interpolator code doubles that bench.
     - serious
     - A CPU allowance per bench that adds up to the budget, and spacing seeds started at their own lock.
     - ``.ci/run`` CPU by bench in the README, and the spacing bench's runs per seed.
   * - 30
     - The spacing budget left out the wrap interval, which also carries the two detector restorers.
     - minor
     - The wrap interval is budgeted at 1.3 ps, 0.55 ps per restorer.
     - ``spacing`` bench, which judges the wrap from ``ph7`` to the next ``ph0`` (``tests/test_spacing.py``,
       wrap interval case).

Review after the mismatch cells
-------------------------------

The cells, the benches and a clean-clone run of the whole sign-off were read again as at a design review,
with the regulator's operating point over 40 seeds that no bench uses, one device at a time over its 105
devices, the spacing bench over 20 other seeds, and the closed loop at 4 GHz on the flattened macro with three
of those dies. Rows 31 to 33 come from that reading and rows 34 to 38 from a second reading of the simulation
plan as it changed. Rows 31, 36 and 37 change the regulator and its rows and are listed in
``signoff/pending`` until they land.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 31
     - The 20 seeds of ``regulator_offset`` read low. One device at a time gives a root sum of 13.3 mV at tt,
       40 other seeds give a sigma of 15 to 17.5 mV with two or three dies a corner beyond 30 mV, and such
       dies settle at the window's edge and miss the loop bench's verdict in 41 cycles.
     - serious
     - Offset judged over 100 seeds with a sigma row, a regulator with less offset, and a loop run a corner
       under the mismatch of the die whose regulator lies furthest out. Not built yet.
     - ``regoffset`` bench (``regulator_offset_sigma``, ``regulator_offset_hundred``) and ``loop`` bench
       (``lock_mismatch``), listed in ``signoff/pending``.
   * - 32
     - The whole sign-off took 4.1 to 5.0 CPU-hours and about an hour on 8 cores, and 121 minutes on two, past
       CI's limit. The interpolator's 4 GHz run at ff_cold collapsed and ran again at 1 ps, which alone held
       the run for about 25 minutes, and the run-time table kept no reserve for the parts still to build.
     - serious
     - Each figure on the smallest deck that holds it, each physical question simulated once a corner, a
       collapsed step treated as a failure, and allowances with a reserve for the noise estimate, the supply
       step and the flow.
     - ``.ci/run`` wall and CPU time and the CPU by bench in the README. ``spicerun.run`` fails a collapsed
       run (``tests/test_measure.py``, collapsed transient case).
   * - 33
     - The interpolator's nets ``xl`` and ``xr`` carry no wire load.
     - minor
     - A wire load of 0.15 fF times ``wire_scale`` on each.
     - ``cells/dll_interp.sp``. The code inputs ``c0`` to ``c5`` got 0.5 fF each as well, because their bare
       edges collapsed the 4 GHz interpolator run at ff_cold (note "Benches: time step collapse on the
       interpolator's code edges").
   * - 34
     - A deck whose taps are replayed from one held run cannot show a code reaching the line through
       ``nbias`` and ``vreg``, while the DNL at tt and 4 GHz has little margin.
     - serious
     - The 64-code sweep stays on the full line. Only the named first-edge cases move to the small deck, and
       the bench prints the two decks' difference on the worst named change of each direction at tt.
     - ``interp`` bench (``interp_deck_difference``, at most 0.1 LSB).
   * - 35
     - The allowances sat below the benches' own timepoint counts and the reserves below the cycles their
       runs need, with 4% of slack where another machine prints 20 to 35% more CPU.
     - serious
     - Allowances sized from timepoints, the logic acting inside the loop bench's own runs, standby and
       bypass as recorded make targets, and the supply step as one run a corner started in lock.
     - ``.ci/run`` CPU by bench against the allowances in the README.
   * - 36
     - The worst of 100 seeds within 30 mV does not establish a sigma of 10 mV.
     - serious
     - A sigma row of at most 10 mV over the 100 seeds beside the worst of 100. Not built yet.
     - ``regoffset`` bench (``regulator_offset_sigma``), listed in ``signoff/pending``.
   * - 37
     - Judging the present row over 100 seeds would turn a met row into a missed one before the new regulator
       exists.
     - minor
     - The 100-seed figures get rows of their own, pending until met, and the 20-seed row stays. Not built yet.
     - ``regoffset`` bench (``regulator_offset`` over 20 seeds, ``regulator_offset_hundred`` over 100).
   * - 38
     - The plan still gave 900 devices and 10 to 30 minutes a loop run.
     - minor
     - The plan gives 1,577 devices and four to six minutes a run.
     - The README's device count and the loop bench's ``cpu_s``.
