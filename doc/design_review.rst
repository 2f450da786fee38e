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
     - ``logic`` bench: cold start at ratios 12, 14 and 16 with every window's count checked, ``div_rst`` low through the search and pulsed for two cycles, and ``fb_clk`` stopped during the search (``cal_fail`` 65 cycles later). ``model`` bench cold start at every ratio (``lock_time``).
   * - R2
     - ``enable`` gated ``ref_clk`` and the corrector had no bias with ``enable`` low, so the logic never saw a clock and cold start deadlocked.
     - breaks lock
     - ``ref_clk`` comes from a self-biased receiver in ``dcc`` that ``enable`` never gates. The corrector has its own bias.
     - ``benches/dcc_powerup.sp`` (``make blocks``), run from power-up with ``enable`` low: at tt ``ref_clk`` gives its first edge on the first reference edge after the supply ramp and ten edges in ten cycles. The same deck stops the reference low and then high until the trim reaches a rail, and checks an edge of ``ref_p`` and ``ref_n`` in each of the first ten cycles after each restart (met at tt, ss and ss, -40 C).
   * - R3
     - A corrector that delays one edge only could correct 40 % duty but not 60 %, leaving 10 % duty error and the integrator at a rail.
     - breaks ``duty_cycle``
     - Both edges pass through starved stages trimmed differentially, so zero correction sits mid-range. Trim range at least 15 % of duty.
     - ``dcc`` bench at duty 0.4 and 0.6, eight mismatch samples at every corner, printing the integrator's distance from its rails. In single-bench runs with the present floors the worst duty error is 0.28 % (ss), and at ff with duty 0.4 one sample ends at the rail with 0.24 % error.
   * - R4
     - With the reference stopped the logic froze with ``locked`` high while both detectors held ``dn`` and vctrl ran to a rail.
     - breaks lock status
     - A watchdog in the ``fb_clk`` domain flags a missing reference after four ``fb_clk`` cycles, clears ``locked`` and asserts ``hold``. The logic's reset is asynchronous.
     - ``logic`` bench: reference stopped for 2 us while locked, ``locked`` low 88 ns after the first missing edge, ``hold`` high throughout, relock on return and the sticky flag cleared by writing 1. The Icarus reset test checks every output with ``ref_clk`` never started, running, and stopped low and high.
   * - R5
     - A ratio write while locked left the loop railed at the wrong frequency with ``locked`` still high, because a 16-cycle window off by one count never tripped.
     - breaks lock silently
     - A ratio write restarts the search, and ``window_monitor`` flags vctrl outside 0.55 to 1.15 V.
     - ``logic`` bench: a ratio write while locked restarts the search and relocks, and a part railed at its band top with 0.5, 2 and 7 % error is reported lost with relock off and relocks with relock on. The ``osc`` bench measures the monitor's trip points at each corner.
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
     - Both detectors are cleared by ``hold``, which stays asserted over the divider restart. ``hold`` and ``div_rst`` fall together on a rising ``ref_clk`` edge, so both cells start on a reference edge. A release midway between reference edges, as first planned, let one cell see a lone reference edge and settle half a cycle out in the behavioural loop, so it was not taken. Lock also needs ``fb_clk`` low at every rising ``ref_clk`` edge. This resolves the half-cycle false lock but not a quarter cycle, which would need a clock at twice the reference rate.
     - ``logic`` bench: a start half a cycle off never reports lock in 20 us, and ``fb_clk`` swept over a whole reference cycle in 17 steps while locked gives no false loss. ``model`` bench cold start at every ratio through ``d_cosim``.
   * - R11
     - The 50 kHz bias filter had reached only 27 % of its final voltage when the band search began, so every band counted low and the search ended on band 7 with ``cal_fail``.
     - breaks ``lock_time``
     - ``settle`` closes a switch across the filter resistor during the 64-cycle wait.
     - ``logic`` bench checks ``settle`` high through the wait and low at every count. The ``model`` bench fits the offset current's settling with ``settle`` high and low from a bias run at the corner and includes it in every cold start (``lock_time``).
   * - R12
     - A window signal launched on the edge that the locked ``fb_clk`` sits on could be sampled on its own transition, so windows miscounted and good lock was reported lost.
     - false loss of lock
     - Launch the window on the falling edge of ``ref_clk``, constrain that path and sweep the clock phase in the logic bench.
     - ``logic`` bench phase sweep over a whole reference cycle in 17 steps with no false loss. ``flow`` bench: the SDC times the half-cycle path to the launch register at the slow and fast corners.
   * - R13
     - The range rows passed at vctrl values that the window monitor flags, so a band that meets ``range_high`` at 1.2 V could not hold 1000 MHz without tripping ``vctrl_high``.
     - breaks lock at a range end
     - ``osc`` judges range and overlap only over 0.57 to 1.13 V, the monitor window less 20 mV of comparator offset. ``cal_fail`` is raised only when the target lies beyond the end band in that window.
     - ``osc`` bench (``range_low``, ``range_high``, ``band_overlap``), judged between the window monitor's measured trip points less 20 mV. ``logic`` bench: a part whose every band is too slow or too fast ends with ``cal_fail`` and keeps band 7 or band 0, and an end band that still holds the target inside its span locks with no ``cal_fail``.
   * - R14
     - The search can settle about 7 % below the target at vmid, leaving only 30 mV to the monitor threshold, so a permitted temperature drift trips ``vctrl_high`` in service.
     - loss of lock after drift
     - Double the last two search windows and set the temperature coefficient of the offset current so that search residual plus drift stays inside the monitor window.
     - ``logic`` bench checks the doubled last windows. ``benches/drift.py`` (``make drift``, after ``signoff run`` in ``make test``) checks every band that the search can pick at one temperature end against the window at the other, on the ``osc`` runs. With the 1:3 reference pair it passes at every corner (single-bench ``osc`` runs at all six cases: +218.6 mV at tt, +41.7 mV at ss, +56.3 mV at ff).

Review of the first loop
------------------------

The first transistor loop was read as netlists and benches and run once through ``signoff run`` on a clean clone. Each finding below was shown by a run or by the netlist. R15 to R26 are that review's findings, and R27 to R38 were found while they were repaired.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R15
     - One band code gave 896 MHz at ss, -40 C and 1964 MHz at ff, -40 C at 1.13 V, while each corner tuned only 1.9 to 2.15 times, because the offset current was a fraction of vdd across res_high_po, the small MIM units carried a large edge share and the ring was lightly starved.
     - breaks ``range_low``, ``range_high`` and lock at ss
     - The offset current comes from a switched-capacitor reference of 43 ring MIM units charged to ``vlo`` at 62.5 MHz by ``ref_clk``, so it follows the bank's capacitance and not the resistor. The ring has low-threshold inverters, firmer starving and 2.0 um MIM units. The spread at one code is now 1.41 to 1.50 over the corners and temperature ends.
     - ``osc`` at tt, ss and ff, each at -40 and 125 C: every case covers 750 to 1000 MHz in its judged window (lowest 585 to 711 MHz, highest 1066 to 1730 MHz).
   * - R16
     - Cu/C0 was 0.236, so the step between bands 6 and 7 (about 12 %) exceeded a band's span at 125 C and left a gap.
     - breaks ``band_overlap``
     - Five fixed units and a 1/2/4 bank of the same 2.0 um unit on each node, which with the device capacitance gives Cu near 0.1 C0.
     - ``osc``: worst overlap 28.5 % (ss, 125 C).
   * - R17
     - The V-to-I input sat at 10 mV of Vds at 1.2 V at ss, -40 C, and its zero point V0 was 0.51 V there.
     - flattens the top of every band
     - A 64/0.5 um low-threshold input with its signal mirror in low-threshold PMOS. V0 is still 0.53 V at ss, -40 C against the planned 0.4 V. The range rows are met there with the measured window, so the plan's figure was not pursued further.
     - ``osc`` at ss, -40 C (range and overlap met).
   * - R18
     - The V-to-I had no current limit, so the fastest band reached 1.98 GHz at ff while the divider had been run only to 1.6 GHz.
     - miscount during the search
     - ``xlim`` holds the signal current to at most the offset current, so the fastest band stays near 1.85 GHz at ff, -40 C, against a divider that counts correctly to 2.2 GHz at ss, -40 C and to at least 2.8 GHz at tt and ff.
     - ``osc`` checks at every step that each ``fb_clk`` period holds exactly 14 oscillator periods and fails otherwise.
   * - R19
     - The monitor's thresholds follow vdd (1.098 V at 1.71 V) while ``osc`` judged a fixed 0.57 to 1.13 V, so range could be credited that the monitor rejects.
     - breaks lock at a range end
     - ``osc`` measures the vctrl levels at which the real monitor, fed by the bias cell, raises ``vctrl_low`` and ``vctrl_high`` at the run's corner, and judges between them less 20 mV.
     - ``osc`` at every corner (for example 0.533 to 1.088 V at ss, -40 C and 0.590 to 1.205 V at ff, -40 C).
   * - R20
     - A frequency came from three rising edges in 6 ns, so a ring that stopped partway read as a plausible low frequency. A failed step outside the judged window voided the corner, the 1.13 V end was interpolated and Kvco came from two points.
     - false pass on ``range_low``
     - Frequency is read from full-swing edges that must span the step evenly, with every period within 10 % of the mean. Only steps inside the window count, the window ends are simulated, and Kvco is fitted over the steps within 0.15 V of vmid.
     - ``tests/test_osc.py`` (a stopped, stuttering or runt ring fails, a factor of 2 is caught).
   * - R21
     - ``pfd`` was a pair of precharged dynamic flops with a self-timed reset, not the NAND detector with a reset delay.
     - departs from the specification
     - A tristate NAND detector with a NOR reset whose series pull-up sets the delay (243 ps at tt, 192 to 310 ps over the corners) and matched UP and DN paths.
     - ``pump.sp``: charge over -20 to +20 ps rises monotonically with no dead zone at 0.5, 0.85 and 1.2 V at tt, at ss at -40 and 125 C and at ff at -40 and 125 C.
   * - R22
     - The loop locked with -25 ps (cell A) and -38 ps (cell B) of static phase error at tt, from charge sharing on ``srcp`` and ``sinkn``, UP 2.2 % below DN, and a phase read at vdd/2 while the detector trips elsewhere.
     - lock criterion at risk at the corners
     - Self-cascode pump mirrors, steering that never opens both switches of a pair, half-size dummies on the output, and divider outputs from equal slave nodes through equal inverters (skew within 3.4 ps at every corner). The corrector's ``ref_n`` path still differs from its ``ref_p`` path by -8 to +7 ps over the corners, which needs a symmetric phase split. The loop bench reads the phase at the detector's effective input threshold, measured at the corner.
     - ``pump.sp``: zero-phase offset per cell within 14 ps at every corner and window level. ``loop`` prints ``phase_offset_a_ps`` and ``phase_offset_b_ps``.
   * - R23
     - No inter-block net carried a wire load, and multi-finger devices carried single-finger junction areas (about twice the shared-diffusion value).
     - every figure optimistic
     - ``cw_*`` estimates on every inter-block net, each in the cell that drives it, and shared-diffusion areas on every multi-finger device.
     - ``tests/test_netlists.py`` checks that cells and bench decks hold only kit devices, project cells and ``cw_*`` capacitors.
   * - R24
     - At ss the hold switch's PMOS had 0.81 V of Vsg and never conducted, and the pump buffer was about 25 mV from leaving saturation at 125 C and was not run at -40 C.
     - hold and buffer error at ss
     - Low-threshold hold switches (2.1 kOhm at ss, 125 C and 2.7 kOhm at -40 C), and a pump buffer with low-threshold loads, output and input pair.
     - ``pump.sp`` at ss at both temperature ends prints the hold resistance and the buffer's margin at both window ends (6 mV and 195 mV at -40 C).
   * - R25
     - ``loop.py`` computed lock, the model error, current and power signs, the corrector delay and the band pick in untested code, and model and transistor edges were paired by index.
     - a one-sided check would pass
     - Each measurement is a function in ``model/measure.py`` with tests of known answers, leading and lagging errors, both orders of every worst pick and garbled input. Edges are paired by time, and every transient must reach its stop time.
     - ``tests/test_measure.py``, ``tests/test_benches.py``.
   * - R26
     - The flop clock-pin load was written twice, the loop bench had its own oscillator steps and settling rules, and three sets of bias terminations stood in for the same loads.
     - figures that disagree between benches
     - One ``benches/clock_pin.spice``, one set of bias terminations in ``benches/osc.py``, and the loop and model benches take their oscillator table from the ``osc`` bench's own runs.
     - ``tests/test_benches.py`` checks that every deck terminates every bias output.
   * - R27
     - The oscillator gain at the lock point spreads from about 200 MHz/V (ss, 125 C) to 650 to 790 MHz/V (ff, -40 C), because the ring's frequency follows its current far more closely at ff than at ss, so the closed-loop bandwidth spreads about six times between the corners.
     - breaks ``bandwidth_max`` and ``phase_margin`` at ff and ``bandwidth_max`` at tt
     - Open after three recorded attempts (design notes). The gain at the lock point must keep Kvco/N within about 10 to 26 MHz/V at every corner, which needs a ring whose frequency follows I/C at every corner.
     - ``model`` at tt, ss and ff (``signoff/pending``).
   * - R28
     - The logic raised ``cal_fail`` whenever the end band's count lay beyond a fixed 9 % span, but at ff band 0 spans far more and reaches 750 MHz at 0.67 V, so the ratio-12 cold start failed.
     - breaks ``lock_time`` at ff
     - The end band is kept and acquired, and ``cal_fail`` is raised only when the window monitor reports vctrl outside its window during that acquisition.
     - ``logic`` bench slow, fast and end-band cases, and the ``model`` cold start at ff.
   * - R29
     - The osc, loop and model benches carried a bias state taken with ``settle`` high for only 32 of the 64 wait cycles, so the offset current was still creeping from 117 towards 126 uA through the 50 kHz gate filter, and the transistor loop tracked the rising ring frequency with a constant phase error (-74 ps at tt, -179 ps at ss).
     - breaks ``lock_typical`` and ``lock``
     - The settle run keeps ``settle`` high for all 64 cycles, as the logic does.
     - ``loop`` at tt, ss and ff; the whole transistor loop (``loop --full``) at tt and ss ends at +16.7 and +11.5 ps and at +27.7 and +24.7 ps.
   * - R30
     - The loop deck left the detectors' latches to the operating point, which set one cell's latch, so the loop slipped half a reference period at tt and ff and held there with the two cells pumping against each other.
     - breaks ``lock`` and ``model_agreement``
     - Both detectors start cleared, as ``hold`` leaves them.
     - ``tests/test_netlists.py`` checks the cleared state in the loop deck; ``loop`` at tt, ss and ff.
   * - R31
     - The stepped ``osc`` run raised the ring's enable at 1 ns, which kicked the offset mirror's filtered gate 10 mV through its gate-drain capacitance, so every band read about 4 % fast and the loop started 2 to 5 % off its preset.
     - moves ``range_low``, ``range_high`` and the model's band table; breaks ``model_agreement``
     - Enable stays high in the stepped run and the ring is started by its initial state; the loop also trims its preset on the loop deck.
     - ``osc`` at all six cases; ``loop`` prints the ring's error before and after its trim.
   * - R32
     - The transistor loop ran with sources in place of ``bazlo_ctrl`` and took 38 to 40 minutes of one core a corner.
     - leaves the logic out of the closed loop and overruns the CI time
     - The specification's two runs: a settling run under the logic with a fitted behavioural oscillator and divider, then ten transistor cycles from the settled state that must show the right count and sign.
     - ``loop`` at tt, ss and ff (``locked``, ``logic_locked``, ``count_ok``, ``correction_sign_ok``).
   * - R33
     - A restart write during the 64-cycle bias wait ended the wait after one cycle, so the documented preset (band, then 0x3D right after reset) released ``hold`` with the offset current near zero and the ring stopped.
     - breaks start-up from a preset band
     - A restart or ratio write during the bias wait takes effect when the wait ends.
     - ``logic`` bench, preset case (``settle`` high for 64 cycles, ``hold`` released after the wait).
   * - R34
     - The ``osc`` bench counted clock rises between ``fb_clk`` rises, so an ``fb_clk`` edge that fell on a clock edge read 13 and 15 in turn on a trial ring at ff, -40 C.
     - a false miscount stops the ``osc`` bench at a corner
     - Both ends of each ``fb_clk`` period are moved to midway between clock edges by the local mean phase before counting.
     - ``tests/test_osc.py``: edges on clock edges with 2 ps of noise count exactly, a phase that passes every value of the period counts exactly, and a miscount on clock edges still fails.
   * - R35
     - The detector run of the ``loop`` and ``model`` benches left the detector to its operating point, which on a trial ring left ``dn`` high from the start and stopped the bench on an unpaired UP pulse.
     - stops ``loop`` and ``model`` at a corner
     - The detector starts cleared, as in the loop deck (R30).
     - ``tests/test_netlists.py`` checks the cleared state in the detector deck; the failing deck rerun with it pairs every pulse.
   * - R36
     - The settling run ended with +44.0 and +44.8 ps of static phase error at ss, because the offset current was still creeping through the bias cell's gate filter and vctrl followed it at 5.1 mV/us, so the filter took a steady charge that read as lag.
     - hides the detector and pump offset in the lock figures
     - The ``loop`` bench reads the static phase error in 64 further cycles with the ring's offset current held, and prints the settling run's own offsets and vctrl slope beside it. The drift itself is repaired under R37.
     - ``loop`` at tt, ss and ff: -2.4 and -7.1 ps, +1.2 and +2.8 ps, -5.4 and -12.0 ps; ``tests/test_benches.py`` covers the slope and the static run's state and controls.
   * - R37
     - After ``settle`` fell the offset current stepped by up to -2.2 % and drifted about -0.4 uA/us for microseconds, because the bypass froze the filter at a sample of the switched-capacitor ripple on ``scdiode`` and the ripple's mean moved when the bypass opened.
     - static phase error and lock criterion (ff, 125 C reached 50.8 ps)
     - Two reference branches on opposite phases, four times the capacitance on ``scnode``, a resistive bypass with delayed dummies, and a long ``xfoff`` against leakage when hot.
     - Bias decks at tt, ss and ff at both temperature ends (step under 0.1 %, at most 0.034 uA/us). ``loop`` at ss: vctrl slope 1.40 mV/us against 5.1 at the end of the settling run.
   * - R38
     - With the trim at a rail the corrector held ``ref_p`` still for 0.8 us at ss, -40 C, as after a long reference outage or from an operating point.
     - missing reference edges after a restart
     - A MOS ramp load without the MIM corner and 7.3 uA floor currents, so an edge passes at any trim voltage.
     - ``benches/dcc_powerup.sp`` restarts the reference after the trim reached each rail (``restart_low_ok``, ``restart_high_ok``, 1 at tt, ss and ss, -40 C). ``model`` at ss, -40 C runs the settle deck to its end (corrector delay 3.74 ns).

Review of the corners
---------------------

The revision that locked at every corner was read as netlists, RTL, benches and model, with a few single-corner block runs and the project's own fitting code applied to the clean-clone CI run's tables. R39 to R55 are that review's findings. The loop gain calibration that R39 asked for was then reviewed on its own by a reader who had only the specification, the plan and the measured gains, and R56 to R60 are that review's findings.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R39
     - Kvco/N at the lock point ran from 10.1 MHz/V (ss, 125 C) to 62.9 MHz/V (ff, -40 C), so the bandwidth spread from 1.59 to 9.94 MHz and the margin fell to 38.5 deg at ff. Three attempts on the ring had shown that one inverter size cannot hold d ln f / d ln I at both ends.
     - breaks ``bandwidth_max`` and ``phase_margin``
     - The logic measures Kvco/N of the chosen band at two hold levels and sets a pump current code inversely to the count difference (datasheet, loop gain calibration).
     - ``model`` at tt, ss and ff (``bandwidth_min``, ``bandwidth_max``, ``phase_margin``, ``lock_time``), with the code that the logic's arithmetic picks for every band and ratio.
   * - R40
     - ``transfer.py`` treated the 125 MHz charge packets as a continuous loop with half an update period of delay, which read 46.3 deg at ff as 38.5 deg and the bandwidth 3 to 8 % high.
     - a row's verdict rests on an approximation
     - The loop is computed as a sampled-data loop, the forward path's impulse response summed in closed form over the updates, with the divider delay.
     - ``tests/test_transfer.py``: the R1 and C1 loop without C2 reaches the stability limit exactly at wc T = 2, the closed form agrees with a sum over 4001 aliases, and the error sequence of a 100 ps step agrees with the ngspice behavioural loop within 1.5 % at tt.
   * - R41
     - The charge slope near zero phase was 1.34 times the DC current at ss, 125 C and 1.22 times at ff, -40 C. The DN driver turned its switch off on a weak pull-down whose edge had not settled when the reset came, and vbuf recovered slowly after a lone pump.
     - bandwidth and margin read optimistic
     - One driver topology for UP and DN with strong, equal edges on both switch transitions; the model bench measures the charge slope at +-20 ps (``charge_gain``) and the model scales its packets by it.
     - ``model`` at tt, ss and ff prints ``charge_gain``; ``pump`` bench at ss, 125 C, ss, -40 C and ff, -40 C.
   * - R42
     - The V-to-I and ring's own response from vctrl to frequency was absent from the transfer, with vp carrying about 1.2 pF behind a transmission gate, an estimated 3 to 6 deg at the crossover.
     - margin reads optimistic
     - The model bench measures the lag of the ring frequency behind a 50 mV vctrl step through the transistor V-to-I and ring at the lock point (``tau_tuning``), and the transfer includes it.
     - ``model`` at tt, ss and ff prints ``tau_tuning``.
   * - R43
     - The settling run that stands for the transistors used the same Verilog-A oscillator as the model, so ``model_err_pct`` did not test the oscillator.
     - a gating row does not test its largest error
     - The transistor V-to-I, ring and divider are driven open loop with the settling run's vctrl and offset current, and their divider count is compared with the Verilog-A one at each of its edges. The largest difference, less a steady rate, in % of the initial error is added to the detector and filter comparison. ``make full`` runs the whole transistor loop.
     - ``loop`` at tt, ss and ff (``model_err_osc_pct``, ``model_err_pct``).
   * - R44
     - The model swept lock points between the monitor's trip level and the judged edge (0.545 V at tt), which set the tt maximum.
     - inconsistent with the range rows
     - Lock points are taken inside the judged window only.
     - ``tests/test_loop_model.py``; ``model`` at tt, ss and ff.
   * - R45
     - After a reference loss RECOVER returned to the search with ``settle`` never raised again, though the offset current's switched-capacitor reference stops with ``ref_clk``.
     - search and acquisition on an unsettled bias
     - A returning reference goes back through the 64-cycle bias wait with ``settle`` high, and a search or calibration cut short reruns in full. A restart or ratio write made meanwhile is kept.
     - ``logic`` bench: the reference dropped in the bias wait, search, calibration, acquisition and lock, and a ratio write during recovery.
   * - R46
     - Five mutants passed every check of the logic bench: ``vctrl_low`` ignored while locked, reset released asynchronously, a restart skipped in automatic mode, the monitor ignored in acquisition, and the manual band read back wrong.
     - R4, R5 and the reset rule unguarded
     - A case for each. Each mutant is a planted fault that the logic bench must fail, beside three for the calibration and recovery.
     - ``signoff run`` faults ``locked_ignores_vctrl_low``, ``reset_release_unsynchronised``, ``restart_manual_only``, ``acquire_ignores_monitor``, ``band_reads_search``, ``hold_level_kept_without_reference``, ``gain_counts_fb_clk`` and ``recovery_drops_ratio_write``.
   * - R47
     - The logic bench had unbounded waits, and ``vvp`` was started with no limit.
     - a check that can't finish is not a failure
     - Every wait is bounded, the bench ends itself with a failure after 60000 reference cycles, and a second root module stops ``vvp`` after 80000 cycles, which fails the bench.
     - ``tests/test_logic.py``; ``logic`` bench.
   * - R48
     - With 40 % in, the corrector's trim rail gave +13.2 % of duty at ff, -40 C, 3 % left for mismatch, because the floors from (vdd - Vgs)/R rose 1.5 times from ss to ff.
     - ``duty_cycle`` without margin
     - The floors, tail and integrator bias come from a Vgs-over-R reference with its own start-up (1.3 times from ss to ff at -40 C), the tail has eight units and the stages are balanced. The nominal range at ff, -40 C is +18.3 and -18.3 % of duty and the zero-trim offset within 2.2 %. The mismatch spread of the range is not measured.
     - ``dcc`` at tt, ss and ff with eight mismatch samples (worst 0.47, 0.98 and 0.36 %, single-bench runs on revisions 429c63a and 9dd10bc); ``dcc_trim_margin`` in ``signoff/pending`` until the range is measured under mismatch.
   * - R49
     - With 40 % and 60 % inputs and the trim at a rail after an outage, the floor edge (7.3 ns) outlasted the 6.4 ns short phase at ss, -40 C, so ``ref_p`` lost edges.
     - no ``ref_p`` edge after a reference outage
     - The floor change of R38, then the reference of R48, which keeps the floor edge at 6.2 ns (source to output) at ss, -40 C. The power-up deck also restarts with 40 and 60 % in.
     - ``benches/dcc_powerup.sp`` (``restart_low_40_ok`` to ``restart_high_60_ok``), results in the design notes.
   * - R50
     - The zero-phase offset moved from +12.3 ps at 0.85 V to -14.0 ps at 1.2 V (ss, 125 C), and the DN gate pulse was 34 to 44 ps wider than UP, because each switch turned off on its weak edge and UP and DN went through different drivers.
     - static error, worse at low pump codes
     - Both detector outputs reach their switches through one driver topology with strong edges on both transitions, and each pump slice gates its own steering pair so that the two switches of a pair cross together. The 10 ps aim is not met at the top of the window (+8 to +47 ps at ss, 125 C) and at ss, -40 C (+24 to +61 ps from 0.85 to 1.15 V).
     - ``pump`` bench at tt, ss, 125 C, ss, -40 C and ff, -40 C at codes 0, 15 and 31 and 0.55, 0.85 and 1.15 V; ``pump_offset`` in ``signoff/pending``.
   * - R51
     - At ss, -40 C and 1.71 V ratio 12 miscounted at 2.2 GHz and ratio 14 from 2.0 GHz, because the select flop's pull-up had four devices in series for ratio 12 and one device for ratio 14.
     - miscount if the ring overshoots there
     - A static decode of the ratio gives every pull-up path three devices, with wider pull-ups and a stronger ``y3b`` inverter.
     - ``divider`` bench, schematic, revision a0386df at ss, -40 C and ff, -40 C, and the deck of 0d7bbce counted by a0386df for the other cases: the input edges of every ``fb_p`` and ``fb_n`` period and half period and every ``fb_fast`` period over three whole ``fb_p`` periods, count error 0 at every ratio at 0.5, 1.6, 2.2 and 2.6 GHz at tt, 27 C, ss, 1.71 V at -40 and 125 C and ff, 1.89 V at -40 and 125 C. tt was not run at the temperature ends. Ratio 14 first miscounts (16 for 14) at 2.8 GHz at ss, -40 C, and still counts exactly at 2.7 GHz (hand decks).
   * - R52
     - At ss, -40 C the V-to-I's zero point was near 0.52 V and its signal current about 4 uA at the window bottom, so the gain there was 222 against 336 MHz/V at vmid, which bends the tuning curve and misleads the calibration's chord.
     - misleads the calibration
     - A standing bleed of about 4 uA through the input device, returned to the offset current. The chord is now within 1.1 % of the gain at vmid at ss, -40 C (it was -4.7 %). V0 is 0.49 V there, not 0.4 V, after three attempts.
     - ``osc`` at tt, ss and ff at both temperature ends; ``v2i_zero_point`` in ``signoff/pending``.
   * - R53
     - Band 7 topped at 1080 MHz at ss, 125 C and loses 0.81 % per fF on each stage node, while a drawn ring adds 10 to 25 fF against 4 fF in the schematic.
     - breaks ``range_high`` once drawn
     - The stage nodes carried 18 fF of floorplan wire load each, and C0 gave up the same 14 fF. The drawn ring carries 23 to 25 fF of extracted wiring on each node, and C0 is four units of the bank's size.
     - ``osc`` at tt, ss and ff at both temperature ends (highest frequency 1114.6 MHz at ss, 125 C on the schematic); with the ring drawn, ``ring`` in ``signoff/ring.toml`` and ``osc`` on the extracted ring at every corner and both temperature ends (highest frequency 1043.8 MHz at ss, 125 C, clean-clone CI run of 05550fd); ``tests/test_osc_cells.py``.
   * - R54
     - A fake simulator's CPU ratio between two processes failed one clean-clone run in five.
     - CI refused at random
     - The tests time nothing: the process accounting is replaced by fixed seconds for each stand-in process, and each figure must equal its own process's.
     - ``tests/test_spice.py``, ``tests/test_cpu_time.py``.
   * - R55
     - Without signoff's ``ngbehavior=hsa`` the offset current read 16 % low at ss, -40 C, so hand runs differed from the benches.
     - wrong figures in the design notes
     - Hand decks take signoff's ``.spiceinit``, and the design notes say which figures came from hand runs and with what settings.
     - the design notes.
   * - R56
     - At Kvco/N of 10.1 MHz/V a 32-cycle window on ``fb_clk`` with 0.25 V gives 1.3 counts of difference, and 20 counts would need 7.9 us of windows and a 16 us cold start.
     - breaks ``lock_time`` or ``bandwidth_max``
     - The calibration counts ``fb_fast`` over 64 cycles at vmid +- 0.25 V (about 10 counts at the lowest gain), and the search windows count ``fb_fast`` and are halved.
     - ``logic`` bench calibration cases at Kvco/N of 10 and 63 MHz/V; ``model`` at tt, ss and ff (``lock_time``).
   * - R57
     - At ss the gain falls 1.9 times from -40 to 125 C, so a perfect code found cold gives 1.39 MHz hot, and one found hot gives 4.74 MHz cold.
     - breaks ``bandwidth_min`` or ``bandwidth_max`` after warm-up
     - The pump reference's current is PTAT and rises about 1.5 times from -40 to 125 C.
     - ``benches/drift.py``: the bandwidth at each temperature end with the code found at the other, both ways, at every corner.
   * - R58
     - A lock window launched near the ``fb_clk`` edge reads 15, 16 or 17, so lock is rarely declared.
     - breaks lock detection
     - Already taken under R12. Lock windows stay on ``fb_clk``, because ``fb_fast`` rises next to the falling ``ref_clk`` edge that launches them.
     - ``logic`` bench phase sweep.
   * - R59
     - A 1 us reference outage in a calibration window adds 45 to 60 counts and sets the lowest code, 0.57 MHz and 31 deg.
     - breaks bandwidth and margin
     - The watchdog aborts a search or calibration, returns the hold to vmid and clears the window counters, and the sequence reruns through the bias wait.
     - ``logic`` bench: the reference dropped in every sequencer state; fault ``hold_level_kept_without_reference``.
   * - R60
     - At ss, 125 C the code asks up to 60 uA, twice the current at which the pump's window was judged, and ``vctrl_high`` sat above the old pump's 1.10 V top.
     - headroom lost unflagged
     - The pump slices are sized for the top code, so every slice stays in saturation over the judged window at every corner with at least 230 mV across its source (ss, 125 C, 1.15 V). The monitor trips at 1.116 V at 1.71 V and 125 C, inside that window, and was left where it was.
     - ``pump`` bench saturation margins at the top code at tt, ss, 125 C, ss, -40 C and ff, -40 C; ``window_monitor`` bench at ss at both temperature ends.
   * - R61
     - The plan budgets 5 minutes of one core for the ``flow`` bench, but the stock flow took 1334 s of CPU for the 1569 cells of ``bazlo_ctrl`` on two cores, most of it in pin access and detailed routing.
     - overruns the CI time
     - Global routing keeps most of met1 free for the pins' access vias, each cell gets a site of padding, pin access runs once with one point a pin, the repeated repair at global routing is skipped, and the flow runs on one thread. The bench took 250 s of CPU with the same three rows met (signoff sim on be712f8).
     - ``flow`` bench (``cpu_s``, ``violations``, ``setup_slack_ns``, ``hold_slack_ns``); ``tests/test_flow.py`` checks that the seed and pin access reach detailed routing.
   * - R62
     - ``make test`` took 12741 s of one core on a clean clone of a3baca5, against the 9000 s that 2 cores can give in CI's 120 minutes. Each ``loop`` bench started four to five ngspice runs inside signoff's five slots, so 14 to 16 simulations shared 8 cores and the same bench cost up to three times its idle CPU. The fault of the pump reference reran the ``model`` bench at three corners one after another.
     - the jitter estimate cannot land; a 2-core machine cannot land anything
     - A command bench runs one deck on its own signoff slot and any more on tokens of a pool of the remaining cores, shared through ``flock`` by every bench of one ``make`` run. The static run left CI for ``make static``. The four detector runs became one short run of both cells (R63). The ``loop`` bench steps only the lock band and its neighbours. The pump reference fault is caught by an own check of the top-code pump current at tt.
     - ``make test`` prints its CPU total and the most ngspice processes at once, and fails above the cores (``benches/process_count.py``); ``tests/test_spice.py``, ``tests/test_process_count.py`` and ``tests/test_make_pool.py``; the clean-clone CI run named in ``ci_time`` of the pending list.
   * - R63
     - ``charge_gain`` came from four runs of cell A at code 31 with ideal pulse sources, while the loop runs at codes 7 to 26, where the pump bench reads 1.18 to 1.67 times the current.
     - bandwidth and margin rest on one unrepresentative number
     - One run of both cells at the code that the logic picks for the lock band, fed by the corrector's own output drivers and the divider's replayed edges, with the spur bench's step settings and whole-step charge sum. The charge gain is the slope over the current at that code, and the input levels are read on the drivers' real edges.
     - ``loop`` and ``model`` benches (``detector_code``, ``charge_gain``; the ``loop`` bench fails when the logic's code differs from the detector's); ``tests/test_detector_pair.py``. At ff, code 10, the gain is 1.31 and the model gives 1.71 to 2.50 MHz with at least 48.1 deg (``make model CORNER=ff`` on 9eb2548).
   * - R64
     - The ``spur`` bench stopped on 9 of its 24 mismatch runs in the clean-clone run of a3baca5: the ring read as stopped at three samples, the total charge did not rise with the lag at four, and the zero-charge lag lay far out at two.
     - ``reference_spur`` unjudged
     - Each failing sample was rerun alone on a 5 ps step. The charge rose by 34 to 37 uA at tt and 18 uA at ff and every zero lay between its lags, so neither a dead zone nor an offset was found. The ring run ended inside the last band window, and the last window's charge was read between interpolated ends while the probe current rang over 0.5 ns steps. The ring run now goes 2 ns past its last window, the charge is summed over whole steps, and a duty whose zero falls outside its two lags gets a second run around that zero.
     - ``spur`` bench, eight samples at tt, ss and ff: every run through, worst -59.78 dBc (ff sample 1, signoff sim on 224cde4); ``tests/test_spur.py``.
