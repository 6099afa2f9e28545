Design review
=============

The plan was reviewed before design work by reviewers who saw only the requirements and the plan, and a
second reading of the plan added six cases. Each row below gives the failing case, how serious it is, the fix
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
     - ``loop`` bench static phase error (tt now, every corner pending). Spacing bench and the bypass run are
       not built yet.
   * - 2
     - A band search deciding at ``vmid`` only set ``search_fail`` for an input that the next band covers.
     - serious
     - End checks at ``vhi`` and ``vlo`` that move one band each way at most once.
     - Not built yet (logic and model benches).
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
     - ``pairing`` bench, restarts from 0.6T and 1.4T (row ``pairing_wrong_direction``). The relock row of the
       model is not built yet.
   * - 5
     - Entering standby stopped tap 0 in the cycle that ``pfd_en`` fell, so DN latched and emptied the filter.
     - serious
     - Disable acts at once, only the enable is retimed, and ``pfd_en`` falls one divided cycle before the gate
       shuts.
     - ``dll_pfd`` resets at once on ``en`` low. The standby run on transistors is not built yet.
   * - 6
     - The plan's loop gain range came from the continuous-time bandwidth and a pump current set by a
       resistor, so the sampled loop left its bandwidth limits at ss_hot and ff_cold.
     - serious
     - The pump current is mirrored from the regulator's replica and scaled by band, and the model computes
       the sampled loop's bandwidth.
     - ``line`` bench prints K times I_CP and the loop factor beta at ``vlo``, ``vmid`` and ``vhi`` in every band.
       The model's bandwidth rows are not built yet.
   * - 7
     - Nine long runs of the whole deck would not fit in CI's time.
     - serious
     - The loop bench starts near lock and runs 48 cycles, and a corner over 30 minutes uses the two-run form.
     - ``loop`` bench prints ``cpu_s``. The README records it with the CI wall time.
   * - 8
     - A fixed 2.5 GHz below-range input could still lock at ss_hot.
     - serious
     - The below-range case uses a period 20% above the longest delay measured at that corner.
     - Not built yet (model bench).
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
     - Not built yet (logic bench).
   * - 11
     - In a quiet lock the early/late bit stays on one side, so a balanced-count detector never locks.
     - minor
     - Lock after one sign change or 64 unchanged samples.
     - Not built yet (logic bench). Second-review cases 2 and 3 change this rule.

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
     - A second early/late sample places two thresholds about 15 ps either side of zero. Lock is declared
       inside that window and lost after a full count outside it on either side.
     - Not built yet (logic, its bench and a second early/late flop).
   * - 3
     - Lock is claimed after 64 unchanged samples on an overridden band, or after a bypass that cut the first
       search short, although no search proved an equilibrium.
     - serious
     - An overridden band gets the ``vhi`` and ``vlo`` checks first, and leaving standby or bypass runs the
       search when none has completed.
     - Not built yet (logic bench cases).
   * - 4
     - After a long standby the filter can drain below the line's working range and the loop cannot restart.
     - serious
     - Standby and bypass time is counted, and beyond the time the filter is shown to hold it is preset to
       ``vmid`` in the kept band before the restart.
     - Not built yet (logic, and a filter droop run at 125 C).
   * - 5
     - A band chosen in the middle of an overlap has about 1% of delay to its window edge, less than the drift
       from -40 to 125 C in run mode, and nothing selects another band.
     - serious
     - Measure the drift at a fixed band, move the search's check levels inside the window by it, and widen the
       overlap to match.
     - Not built yet (line bench drift sweep and logic).
   * - 6
     - A time constant fitted to a 10 ps input step reads one cycle for loop factors of 0.15 and 0.30, because
       tap 0 and tap 8 both move after the first cycle.
     - serious
     - Fit only the line delay's decay after the first corrected cycle, with a step large enough to resolve it,
       and test the fit with two known loop factors.
     - Not built yet (compare bench).
