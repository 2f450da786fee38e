Design review
=============

The plan was reviewed before design work by readers who had only the requirements and the plan. Each finding below was shown with a concrete failing case, and the plan was changed where the table says so. Findings R10 to R14 come from a second reading of the plan and the specification, in which nothing was simulated.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The band search counted a divider still held in reset, so every window read zero, the search ran to band 7 and the loop could not reach 1000 MHz.
     - breaks lock
     - The divider runs through the search. ``div_rst`` is asserted for two reference cycles after the last window and released on a reference edge before ``hold`` drops. A window that does not close within 2W cycles ends the search with ``cal_fail``.
     - ``logic`` bench cold start at every ratio, and ``model`` cold start (``lock_time``). Neither is built yet.
   * - R2
     - ``enable`` gated ``ref_clk`` and the corrector had no bias with ``enable`` low, so the logic never saw a clock and cold start deadlocked.
     - breaks lock
     - ``ref_clk`` comes from a self-biased receiver in ``dcc`` that ``enable`` never gates. The corrector has its own bias.
     - ``benches/dcc_powerup.sp`` (``make blocks``), run from power-up with ``enable`` low: at tt ``ref_clk`` gives its first edge on the first reference edge after the supply ramp and ten edges in ten cycles.
   * - R3
     - A corrector that delays one edge only could correct 40 % duty but not 60 %, leaving 10 % duty error and the integrator at a rail.
     - breaks ``duty_cycle``
     - Both edges pass through starved stages trimmed differentially, so zero correction sits mid-range. Trim range at least 15 % of duty.
     - ``dcc`` bench at duty 0.4 and 0.6, eight mismatch samples at every corner, printing the integrator's distance from its rails (worst 0.47 % with 0.14 V of margin in the full signoff run).
   * - R4
     - With the reference stopped the logic froze with ``locked`` high while both detectors held ``dn`` and vctrl ran to a rail.
     - breaks lock status
     - A watchdog in the ``fb_clk`` domain flags a missing reference after four ``fb_clk`` cycles, clears ``locked`` and asserts ``hold``. The logic's reset is asynchronous.
     - ``logic`` bench and Icarus reset test with ``ref_clk`` stopped. Not built yet.
   * - R5
     - A ratio write while locked left the loop railed at the wrong frequency with ``locked`` still high, because a 16-cycle window off by one count never tripped.
     - breaks lock silently
     - A ratio write restarts the search, and ``window_monitor`` flags vctrl outside 0.55 to 1.15 V.
     - ``logic`` bench ratio change (not built). Monitor thresholds in ``benches/window_monitor.sp``.
   * - R6
     - At 40 uA a cell the full closed loop peaked to a 3.2 MHz bandwidth, close to the 4.5 MHz limit, where a second-order formula gave 2.5 MHz.
     - eats margin on ``bandwidth_max``
     - 32 uA a cell. The model computes bandwidth from the whole transfer with C2, the third pole and the update delay.
     - ``loop`` bench prints the fitted model's bandwidth and margin at 1 GHz and ratio 16 at each corner it runs. The sweep over bands and ratios belongs to the ``model`` bench, not built yet.
   * - R7
     - The offset current carries about 90 % of the ring current, so the flicker noise of one short mirror device gave about 19 ps of jitter.
     - breaks ``jitter``
     - The offset mirror's gate is low-passed near 50 kHz and its devices are long.
     - ``.noise`` of the control current in the ``model`` bench and a planted fault that removes the gate capacitor. Not built yet.
   * - R8
     - A binary bank without a fixed capacitor gave steps up to 14.5 %, so the top bands overlapped by 23 % and by about 12 % at -40 C.
     - breaks ``band_overlap``
     - A fixed C0 beside the bank with Cu at most 0.115 C0, and an LVT V-to-I with V0 at or below 0.4 V.
     - ``osc`` bench at every corner and both temperature ends. The finding still holds in the first cut: the overlap fails at 125 C and the range at ss and ff (``signoff/pending``).
   * - R9
     - The transistor loop and the corrector bench overran their CPU budgets.
     - eats CI time
     - A 2.5 us loop run that measures only the blocks it needs, a short corrector run, and the CPU time printed by every bench.
     - Every signoff bench prints its CPU time. The tt loop bench took 22 minutes of one core in the clean-clone CI run.
   * - R10
     - Reference edges set UP in both detectors while the divider is in reset. After release cell A can settle leading by half a cycle while cell B lags, so their pulses cancel in a stable point with exact counts. The pumps then conduct half the time.
     - breaks ``jitter``, false lock
     - Both detectors are cleared by ``hold``, which stays asserted over the divider restart. The logic must release ``hold`` midway between reference edges once the divider is aligned, and lock detection must also require the feedback phase within a quarter cycle.
     - The detector clear is in ``pfd``. The release timing and the phase condition belong to the logic and its bench, not built yet.
   * - R11
     - The 50 kHz bias filter had reached only 27 % of its final voltage when the band search began, so every band counted low and the search ended on band 7 with ``cal_fail``.
     - breaks ``lock_time``
     - ``settle`` closes a switch across the filter resistor during the 64-cycle wait.
     - The switch is in ``bias``. The cold-start model with the filter and switch is not built yet.
   * - R12
     - A window signal launched on the edge that the locked ``fb_clk`` sits on could be sampled on its own transition, so windows miscounted and good lock was reported lost.
     - false loss of lock
     - Launch the window on the falling edge of ``ref_clk``, constrain that path and sweep the clock phase in the logic bench.
     - Not built yet.
   * - R13
     - The range rows passed at vctrl values that the window monitor flags, so a band that meets ``range_high`` at 1.2 V could not hold 1000 MHz without tripping ``vctrl_high``.
     - breaks lock at a range end
     - ``osc`` judges range and overlap only over 0.57 to 1.13 V, the monitor window less 20 mV of comparator offset. ``cal_fail`` is raised only when the target lies beyond the end band in that window.
     - ``osc`` bench (``range_low``, ``range_high``, ``band_overlap``). The ``cal_fail`` rule belongs to the logic, not built yet.
   * - R14
     - The search can settle about 7 % below the target at vmid, leaving only 30 mV to the monitor threshold, so a permitted temperature drift trips ``vctrl_high`` in service.
     - loss of lock after drift
     - Double the last two search windows and set the temperature coefficient of the offset current so that search residual plus drift stays inside the monitor window.
     - Drift check in ``osc`` and the longer windows in the logic. Not built yet.
