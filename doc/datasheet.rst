Bazlo datasheet
===============

Bazlo is an integer-N charge-pump PLL for the transmit clock of a 2 Gb/s half-rate serializer lane on SKY130. It multiplies a 62.5 MHz single-ended reference by 12, 14 or 16. Two detector/pump cells drive one third-order passive filter, cell A on rising and cell B on falling reference edges, so the loop is updated at 125 MHz. A duty-cycle corrector squares the reference so that both edges carry the same phase. The oscillator is a three-stage current-starved ring with a 3-bit MIM band bank, fed by a resistor-degenerated V-to-I and an offset current from a switched-capacitor reference in the bias block, clocked by ``ref_clk``. The bias block also sets the pump current from a res_high_po reference, so the pump current tracks the filter resistor. The control logic ``bazlo_ctrl`` sequences start-up, searches the band and watches lock.

Figures marked schematic come from the hand-written transistor netlists in ``cells/`` with junction areas and estimated wire loads, simulated in ngspice 45 with the SKY130A models. The ring with its band bank is drawn, and every figure marked ring extracted simulates its extraction in place of its schematic. Figures marked model come from the behavioural ngspice loop of ``model/behavioural.py`` (a Verilog-A oscillator and divider, behavioural detectors and pumps, the fitted filter and ``bazlo_ctrl`` through ``d_cosim``), whose parameters the same bench measures on the transistor blocks at the same corner.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``vdd``, ``vss``
     - supply
     - 1.8 V +-5 %
   * - ``ref_in``
     - input
     - 62.5 MHz reference from the pad, 40 to 60 % duty
   * - ``clk_p``, ``clk_n``
     - output
     - 750 to 1000 MHz, both polarities, each into four flop clock pins and 50 fF
   * - ``ref_clk``
     - output
     - reference after the receiver, never gated, clock of the control logic
   * - ``fb_clk``
     - output
     - divided clock, counted by the control logic
   * - ``fb_fast``
     - output
     - the divider's counter output before the static divide-by-2, f/(N/2), counted by the band search and the gain calibration
   * - ``enable``
     - input
     - low turns off the bias, ring and divider and holds ``clk_p``, ``clk_n`` and ``fb_clk`` low
   * - ``settle``
     - input
     - high shorts the resistor of the offset mirror's 50 kHz gate filter, during the wait after enable
   * - ``hold``
     - input
     - ties vctrl, the pump node and C1 to the hold level and clears both detectors
   * - ``hl0``, ``hl1``
     - input
     - hold level with ``hold`` high: 0 and 3 vmid, 1 vmid + 0.25 V, 2 vmid - 0.25 V
   * - ``g0`` to ``g4``
     - input
     - pump current code g, from the loop gain calibration
   * - ``div_rst``
     - input
     - holds the divider in reset with ``fb_p`` low
   * - ``ratio0``, ``ratio1``
     - input
     - 0 divides by 12, 1 by 14, 2 and 3 by 16
   * - ``b0``, ``b1``, ``b2``
     - input
     - oscillator band, band 0 the slowest
   * - ``vctrl_low``, ``vctrl_high``
     - output
     - vctrl below 0.55 V or above 1.15 V

Results
-------

Every figure below names its bench and corner and whether it comes from the schematic (the transistor netlists of ``cells/`` with junction areas and estimated wire loads, and the drawn ring's capacitance-only extraction in place of its schematic) or from the model (the behavioural ngspice loop fed by block runs at the same corner). The corners are tt (1.8 V, 27 C), ss (1.71 V, 125 C, resistors and capacitors high) and ff (1.89 V, -40 C, resistors and capacitors low), and the oscillator rows also run each corner at -40 and 125 C. The figures come from the clean-clone CI run of revision 05550fd (``signoff run`` on ``signoff/bazlo.toml`` and ``signoff/ring.toml``, one run a corner or case), unless a line says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 30 14 34 12 10

   * - Figure
     - Limit
     - Result
     - Bench
     - Source
   * - Lowest frequency of band 0 in the judged window
     - at most 750 MHz
     - 630 and 665 MHz (tt, -40 and 125 C), 542 and 588 MHz (ss), 641 and 695 MHz (ff)
     - ``osc``
     - schematic, ring extracted
   * - Highest frequency of band 7 in the judged window
     - at least 1000 MHz
     - 1373 and 1241 MHz (tt), 1109 and 1044 MHz (ss), 1607 and 1436 MHz (ff)
     - ``osc``
     - schematic, ring extracted
   * - Least overlap of adjacent bands
     - at least 15 %
     - 52.9 and 49.4 % (tt), 43.7 and 20.8 % (ss), 43.4 and 63.0 % (ff)
     - ``osc``
     - schematic, ring extracted
   * - Closed-loop bandwidth over every band and ratio that holds 750, 875 and 1000 MHz inside the judged window, at the codes that the calibration picks
     - 1.5 to 4.5 MHz
     - 2.09 to 2.60 MHz (tt), 2.72 to 3.41 MHz (ss), 1.64 to 2.37 MHz (ff)
     - ``model``
     - model
   * - Least phase margin over the same bands and ratios
     - at least 45 deg
     - 54.3 deg (tt), 52.5 deg (ss), 47.4 deg (ff)
     - ``model``
     - model
   * - Cold start to lock, bias settling, band search and gain calibration included, worst ratio
     - at most 10 us
     - 8.42 us (tt), 7.70 us (ss), 8.42 us (ff)
     - ``model``
     - model
   * - Duty at the detector inputs, 40 and 60 % in, 8 mismatch samples
     - 50 +- 1 %
     - worst 0.98 % off (ss, 60 % in)
     - ``dcc``
     - schematic
   * - Closed loop reaches and holds lock under the logic, ratio 16 (settling run, then ten transistor cycles with the right count and sign)
     - locked
     - locked at tt, ss and ff, and the logic's own ``locked`` output high at ss and ff, still low at the end of the run at tt
     - ``loop``
     - schematic with the ring extracted, and model
   * - Model against the settling run on the phase step, worse cell
     - at most 20 %
     - 3.9 % (tt), 9.1 % (ss), 4.0 % (ff), the oscillator replay's 2.4, 6.9 and 3.2 % included
     - ``loop``
     - model and schematic
   * - Power in lock at 1 GHz over the ten transistor cycles, output buffer and corrector included
     - at most 18 mW
     - 4.27 mW
     - ``loop``
     - schematic, ring extracted
   * - Static phase error in lock, cell A and cell B, at the detector's input threshold, offset current held
     -
     - +16.6 and +9.7 ps (tt, ``make static`` on revision 52d6e48); +9.2 and +10.3 ps (ss) and +5.9 and +1.2 ps (ff) in the clean-clone CI run of 05550fd, when CI still ran the static run
     - ``loop`` with ``LOOP_STATIC=1``
     - schematic and model
   * - Phase error at the end of the settling run, 3.2 us after reset, cell A and cell B
     -
     - +16.1 and +13.4 ps (tt), +4.0 and +6.7 ps (ss), -20.2 and -25.9 ps (ff)
     - ``loop``
     - schematic and model
   * - Control logic bench failures and unknown outputs after reset
     - 0 and 0
     - 0 failures in 472 checks, 0 unknown outputs
     - ``logic``
     - RTL
   * - Bandwidth at each temperature end with the code found at the other end, every band and ratio
     - 1.5 to 4.5 MHz
     - 1.58 to 3.63 MHz (tt), 1.68 to 3.74 MHz (ss), 1.63 to 3.62 MHz (ff) (clean-clone CI run of 6fb12d3, GAIN_TARGET 52)
     - ``drift`` on the ``osc`` and ``model`` runs
     - model
   * - Highest frequency of the drawn ring's band 7 at the top of the judged window
     - at least 1000 MHz
     - 1377 and 1245 MHz (tt), 1116 and 1046 MHz (ss), 1611 and 1440 MHz (ff)
     - ``ring``
     - extracted
   * - Control logic after the stock flow: routing and antenna violations, worst setup and hold slack at the slow and fast corners with 5 % derate
     - 0, at least 0 ns, at least 0 ns
     - 0, +0.182 ns (slow), +0.100 ns (fast), signoff sim on revision be712f8
     - ``flow``
     - routed layout
   * - Integrated jitter, reference spur
     -
     - not built
     -
     -

Oscillator bands
----------------

The ``osc`` bench first measures the vctrl levels at which the window monitor, fed by the bias cell, raises ``vctrl_low`` and ``vctrl_high`` at the run's supply and temperature, and moves each inwards by 20 mV for comparator offset. That is the judged window. It then settles the bias and the reference receiver for 64 reference cycles and steps every band through the window's two ends, vmid and vmid +-0.15 V in one transient, with the divider at ratio 14, the output buffer and the serializer's clock pins as load. Frequencies are read from full-swing edges that must span each step evenly, and every ``fb_clk`` period must hold exactly 14 oscillator periods.

The tuning curves below are drawn by ``model/plot_bands.py`` from the ``osc`` runs of the clean-clone CI run of 05550fd, on the drawn ring.

.. image:: plots/tuning.png

.. list-table:: Bands at vmid and gain near vmid, ``osc`` bench at each case, drawn ring extracted
   :header-rows: 1

   * - Case
     - Judged window (V)
     - Band 0 to band 7 at vmid (MHz)
     - Kvco, band 0 to band 7 (MHz/V)
   * - tt, -40 C
     - 0.561 to 1.146
     - 736 to 1258
     - 345 to 416
   * - tt, 125 C
     - 0.560 to 1.155
     - 742 to 1163
     - 242 to 283
   * - ss, -40 C
     - 0.532 to 1.088
     - 605 to 1031
     - 226 to 306
   * - ss, 125 C
     - 0.533 to 1.095
     - 629 to 1000
     - 138 to 170
   * - ff, -40 C
     - 0.590 to 1.205
     - 825 to 1444
     - 556 to 658
   * - ff, 125 C
     - 0.587 to 1.215
     - 832 to 1309
     - 404 to 461

The offset current comes from a switched-capacitor reference of 36 MIM units of the ring's own size, in two branches charged on opposite phases of ``ref_clk`` at 62.5 MHz, so the band frequencies follow the bank's capacitance and not the resistor corner. The reference amplifier's 1:3 input pair holds the switched node 50 to 130 mV above ``vlo``, rising with temperature, so the offset current rises 10 to 12 % from -40 to 125 C and makes up for most of the ring's slowing when hot. One band code at vmid spreads 1.39 (band 0) to 1.42 times (band 7) over the six cases. The oscillator gain does not track as well: Kvco/f is about 0.2 /V at ss, 125 C and 0.6 /V at ff, -40 C, which moves the loop bandwidth out of its limits at tt and ff (see the design notes, oscillator gain spread). The fastest band reaches 1.69 GHz at the top of the judged window at ff, -40 C, where the V-to-I's current limit flattens it, below the divider's 2.2 GHz at ss, -40 C. The bias draws no offset current without ``ref_clk``, and it needs about 0.8 us with ``settle`` high to reach 99 % after ``enable`` rises, which the start-up sequence's 64-cycle wait covers. When ``settle`` falls the offset current steps by under 0.1 % and then moves by at most 0.034 uA/us (bias decks at tt and at ss and ff at both temperature ends), because the gate filter is bypassed through a resistor with delayed dummy switches and the reference carries little ripple.

A band found by the search at one temperature end must still reach its target inside the judged window at the other. ``benches/drift.py`` (``make drift``, run by ``make test`` after ``signoff run``) takes from the ``osc`` runs at both ends every band that the search's counts can pick for 750, 875 and 1000 MHz and finds where each reaches its target. The offset current's rise with temperature keeps every such band inside the window at the other end: the least margin was +51.1 mV at tt, +167.7 mV at ss and +119.5 mV at ff on the drawn ring. Without it a code drifted -1.1 % (band 0) to -6.9 % (band 7) from -40 to 125 C at ss, more than half a band's span at the upper bands, and three cases left the window by up to 96.2 mV (design notes, search residual and temperature drift). Should a drift still leave the window, the window monitor trips and the search runs again.

Ring layout
-----------

The ring with its band bank is the one drawn block. ``layout/ring.tcl`` draws it in Magic from the kit's device generators, and ``make layout`` writes ``build/layout/ring.gds``. The cell is 46.3 um by 48.0 um (2222 um\ :sup:`2`). The three stages are the same column repeated along x: the starving source, the core pfet and nfet between the three node tracks, the starving sink, and below them the three bank switches. The MIM units, all 2 um by 2 um, sit over the lower part of their column: the b0 and b1 units, the four b2 units, and the four fixed units of C0 on a vss plate. Each ring node runs on its own metal3 track, and the three tracks are of equal length. The starving devices take their gates from the vp and vn bars, away from the ring nodes, and the control inverters sit in a column on the left.

.. image:: plots/ring_layout.png

The drawn ring runs 3 to 6 % slower than its schematic with the floorplan wire loads at tt and ss, and within 2.5 % of it at ff. The reason for the smaller change at ff has not been traced.

.. list-table:: Bands at vmid, ``osc`` bench, ring schematic with 18 fF estimates (clean-clone CI run of a35a133) against the drawn ring extracted (clean-clone CI run of 05550fd)
   :header-rows: 1

   * - Case
     - Band 0, schematic and drawn (MHz)
     - Band 7, schematic and drawn (MHz)
     - Drawn over schematic, bands 0 to 7
     - Least overlap, schematic and drawn (%)
   * - tt, -40 C
     - 757, 736
     - 1307, 1258
     - 0.963 to 0.973
     - 57.2, 52.9
   * - tt, 125 C
     - 768, 742
     - 1217, 1163
     - 0.955 to 0.966
     - 52.8, 49.4
   * - ss, -40 C
     - 633, 605
     - 1101, 1031
     - 0.937 to 0.956
     - 43.9, 43.7
   * - ss, 125 C
     - 660, 629
     - 1065, 1000
     - 0.939 to 0.954
     - 22.2, 20.8
   * - ff, -40 C
     - 826, 825
     - 1409, 1444
     - 0.998 to 1.025
     - 72.7, 43.4
   * - ff, 125 C
     - 846, 832
     - 1326, 1309
     - 0.982 to 0.988
     - 71.1, 63.0

``signoff/ring.toml`` signs the drawn ring off as an analog block: zero DRC errors in Magic's full rules and the kit's KLayout deck, an LVS match (65 devices, 11 ports) and a capacitance-only extraction, which every bench of ``signoff/bazlo.toml`` simulates in place of the schematic. The extraction puts 23.2, 24.5 and 23.5 fF of wiring on o1, o2 and o3, coupling between each stage's input and output included, against the 18 fF that the schematic estimated before the ring was drawn. C0 is four units (37.0 fF nominal) where the schematic had three units and a smaller trim unit (32.2 fF). The ``ring`` bench runs band 7 at the top of the judged window, with the V-to-I, bias, monitor, divider and output buffer as schematics around the drawn ring.

Duty-cycle corrector
--------------------

The corrector receives the pad reference in a self-biased inverter, delays each edge of ``ref_p`` in a starved stage whose current the integrated duty error trims, and gives ``ref_p`` and ``ref_n`` through equal output drivers. The floor currents of both stages, the trim tail and the integrator take their bias from a reference that holds the Vgs of one nfet across a res_high_po resistor. It carries about 4.7 uA at ss, -40 C, 5.1 uA at tt and 6.1 uA at ff, -40 C, so it rises 1.3 times from ss to ff where the earlier (vdd - Vgs)/R floors rose 1.5 times. It needs no ``enable`` and starts through a weak pull-up, so ``ref_clk`` runs from the first reference cycle after power-up.

With ``vtrim`` forced to its rails and 50 % in, the corrector gives the duty below (nominal, schematic, hand decks with the sign-off ``.spiceinit``; design notes, open-loop range after the repair). The narrowest case is ff, -40 C with +18.3 and -18.3 % of duty, against the +-10 % that 40 and 60 % inputs need. The spread of that range under mismatch has not been measured.

.. list-table::
   :header-rows: 1

   * - Case
     - Duty at vtrim = 0, at zero trim, at vtrim = vdd
     - Slowest floor edge
   * - tt, 27 C
     - 71.6, 50.1, 31.9 %
     - 4.5 ns
   * - ss, 1.71 V, -40 C
     - 77.2, 47.8, 29.7 %
     - 6.2 ns
   * - ss, 1.71 V, 125 C
     - 74.3, 50.7, 25.9 %
     - 5.1 ns
   * - ff, 1.89 V, -40 C
     - 68.3, 48.6, 31.7 %
     - 4.0 ns
   * - ff, 1.89 V, 125 C
     - 68.7, 49.8, 20.0 %
     - 5.5 ns

The 125 C rows and tt come from the cell with a 1.5 times ``stage_n`` mirror, one step before the final 1.3 times. The ``dcc`` bench closes the loop with 40 and 60 % in and eight mismatch samples:

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst duty error, 40 % in
     - Worst duty error, 60 % in
     - Run
   * - tt
     - 0.12 %
     - 0.47 %
     - ``signoff sim signoff/bazlo.toml dcc --corner tt,ss`` on revision 429c63a
   * - ss
     - 0.29 %
     - 0.98 %
     - the same run
   * - ff
     - 0.10 %
     - 0.36 %
     - ``signoff sim signoff/bazlo.toml dcc --corner ff`` on revision 9dd10bc

The row holds at every corner, but at ss with 60 % in one sample leaves only 0.02 % of the 1 % allowed, against 0.26 % worst with the earlier cell. No sample ended with its trim at a rail (at least 41 mV inside the bench's margin window at tt and ss). ``benches/dcc_powerup.sp`` stops the reference until the trim reaches each rail and restarts it with 40, 50 and 60 % in. Every edge passed after all six restarts at ss, -40 C (signoff sim on revision 9dd10bc) and at tt, ss and ff (``signoff sim signoff/bazlo.toml powerup`` at each corner on revision 292be8b, schematic).

Detectors and pumps
-------------------

Each cell is a tristate NAND detector whose reset passes through a NOR with a slow series pull-up, and a current-steering pump that steers its unused currents into ``vbuf``. UP and DN reach their switches through drivers of one topology, a buffer inverter followed by an inverter path and a pass-gate path, so both transitions of both switches have strong edges. Each pump is eight identical slices, each with its own self-cascoded source and sink, steering pair, dummy and switch gating. The coarse code g[4:3] turns on 1, 2, 4 or 8 slices at their mirror gates, so no switch is in series with the output and the switch charge scales with the current. An idle slice holds its output switches off. The fine code g[2:0] sets the unit count of one reference diode (15 - f units), which feeds UP and DN of both cells, so the current per cell and direction is I_unit 2^c 8/(15 - f). The pump buffer's sink follows the coarse code in eight slices of 15 uA.

The pump reference is a PTAT loop of its own: a 1:8 PMOS pair in weak inversion holds n kT/q ln 8 across a res_high_po resistor, so the current follows the resistor corner as R1 does and rises 1.50 times from -40 to 125 C at ss and 1.48 times at ff. That rise makes up most of the ring's loss of gain when hot, so a code found at one temperature end still serves at the other.

The ``pump`` bench (``benches/pump.sp``) drives both cells through 50 ohm and real edges into the filter and the pump buffer and integrates the charge per reference period at codes 0, 15 and 31 at 0.55, 0.85 and 1.15 V. The figures below come from single-bench runs of the final detector, pump, buffer and filter cells (schematic), and not from the CI run. The ff, 125 C case was not run on the final cells.

.. list-table::
   :header-rows: 1

   * - Case
     - Current at 0.85 V, g = 0, 7, 15, 31 (uA)
     - UP above DN, worst (at 0.55 V)
     - Zero-phase offset at 0.55, 0.85 and 1.15 V, codes 0 to 31 (ps)
     - Charge slope over current
   * - tt, 27 C
     - 3.83, 7.10, 14.39, 59.39
     - 2.39 %
     - -12 to -4, -8 to +1, +14 to +44
     - 1.27 to 1.33
   * - ss, 125 C
     - 3.96, 7.30, 14.73, 60.38
     - 1.98 %
     - -22 to -11, -7 to +14, +8 to +47
     - 1.41 to 1.47
   * - ss, -40 C
     - 2.64, 4.88, 9.89, 40.90
     - 2.08 %
     - -7 to +4, +24 to +53, +31 to +61
     - 1.19 to 1.67
   * - ff, -40 C
     - 3.65, 6.82, 13.92, 57.64
     - 2.65 %
     - -0.4 to +8, -6 to -0.5, +19 to +42
     - 1.18 to 1.33

Every slice stays in saturation over the window at the top code, with at least 230 mV across the source (ss, 125 C, 1.15 V) and 361 mV across the sink. The charge rises monotonically with phase with no dead zone at tt, ss, 125 C and ss, -40 C; at ff, -40 C one 5 ps step is flat. The offset at the top of the window and at ss, -40 C is well above the 10 ps aimed at, and the charge slope near zero phase is 1.2 to 1.7 times the DC current, because the switch pulse widths still change faster than the phase (design notes). The model takes the measured slope at each corner (``charge_gain``).

Divider
-------

The divider squares the ring's ``o1`` edge, counts it in a four-flop TSPC Johnson counter whose select flop closes the loop at 6, 7 or 8 (``fb_fast``), and halves that in a static flop whose equal slave nodes drive ``fb_p`` and ``fb_n`` through equal inverters. ``fb_clk`` is the inverse of ``fb_n``.

The ``divider`` bench (``benches/divider.sp`` with ``benches/divider_figures.py``) drives the divider from a sine through 2 kohm with the detector and logic loads, at each ratio and at 0.5, 1.6, 2.2 and 2.6 GHz, and counts the input rising edges in every ``fb_p`` and ``fb_n`` period and half period and every ``fb_fast`` period over three whole ``fb_p`` periods after the first ``fb_p`` edge. ``count_error_N_F`` is the largest count error in input cycles at ratio N and F tenths of a GHz, and a step with a missing edge fails the bench. The fastest band is near 1.85 GHz at ff, -40 C on the schematic ring and 1611 MHz on the drawn ring, so 2.2 and 2.6 GHz leave margin at every corner.

.. list-table::
   :header-rows: 1

   * - Case
     - Count error, ratios 12, 14, 16 at 0.5, 1.6, 2.2 and 2.6 GHz
     - ``fb_n`` rise from half a period after ``fb_p`` (ps)
     - Divider power at 1 GHz (mW)
   * - tt, 1.8 V, 27 C
     - 0
     - -1.70
     - 0.286
   * - ss, 1.71 V, -40 C
     - 0
     - -0.87
     - 0.248
   * - ss, 1.71 V, 125 C
     - 0
     - -3.07
     - 0.265
   * - ff, 1.89 V, -40 C
     - 0
     - -0.23
     - 0.311
   * - ff, 1.89 V, 125 C
     - 0
     - -2.86
     - 0.349

Schematic, from ``signoff sim signoff/bazlo.toml divider --corner ss --at temp=-40`` and the same command at tt, ss, ff and ``--corner ff --at temp=125``, on revision a0386df at ss, -40 C and ff, -40 C, and for the other cases on the deck of 0d7bbce with its step files counted by a0386df. Ratio 14 is the first to miscount, at 2.8 GHz at ss, -40 C (hand deck).

Control logic
-------------

``bazlo_ctrl`` (``rtl/bazlo_ctrl.sv``) is clocked by ``ref_clk`` and counts ``fb_fast`` and ``fb_clk``. Its reset ``rst_n`` asserts asynchronously and is released synchronously. After reset it raises ``enable`` and ``settle`` with ``hold`` asserted, waits 64 reference cycles for the bias, and searches the band with the divider running and vctrl held at vmid. Each search window counts ``fb_fast`` rising edges (f/(N/2), twice the ``fb_clk`` rate) over 16 reference cycles, opened on a falling ``ref_clk`` edge and opened and closed through the same synchroniser, and the last two windows are doubled. The band whose count is nearest twice the window length is kept. The loop gain is then calibrated (next section). ``div_rst`` is then asserted for two reference cycles, and ``hold`` and ``div_rst`` fall together on a rising ``ref_clk`` edge so that both detector cells start on a reference edge. Lock is declared after four consecutive 16-cycle windows on ``fb_clk`` with an exact count, vctrl inside the monitor window and ``fb_clk`` low at every rising ``ref_clk`` edge. Lock windows stay on ``fb_clk`` because in lock ``fb_fast`` rises next to the falling ``ref_clk`` edge that launches each window.

Loop gain calibration
~~~~~~~~~~~~~~~~~~~~~

The oscillator gain at the lock point spreads about six times over the corners and bands, so the pump current is set by a code that the logic measures after the band search. With ``hold`` still asserted and the window monitor ignored, ``hold_level`` moves the hold to vmid + 0.25 V, and after 16 reference cycles ``fb_fast`` is counted over 64 cycles. The same is done at vmid - 0.25 V, and the hold then returns to vmid for 16 cycles before the divider restart. Both levels are taps of the ladder that sets vmid. The count difference dn = 64 Kvco (0.5 V) / ((N/2) f_ref) is proportional to Kvco/N, about 1.02 counts per MHz/V, so a pump current set inversely to dn holds Icp Kvco/N, and with it the bandwidth, at every ratio without a table.

The pump current per cell and direction is I_unit M(g) for code g = 0 to 31, with M(g) = 2^c 8/(15 - f), coarse part c = g[4:3] and fine part f = g[2:0]. M runs from 8/15 to 8 in steps of at most 12.5 %. ``bazlo_gain_code`` takes the largest code with dn 8 2^c <= GAIN_TARGET (15 - f), that is M(g) <= GAIN_TARGET/dn, with GAIN_TARGET = 52. A difference above 97 gives code 0 and one below 7 gives code 31, and both set the status bit gain out of range. A difference of zero or less raises ``cal_fail``. A new search, a ratio write, a relock and a search started by the window monitor recalibrate. In manual mode the code written to register 4 is used instead.

Lock is lost when two consecutive windows miscount or when ``vctrl_low`` or ``vctrl_high`` is asserted, and with relock set a new search starts. A write that changes the ratio restarts the search. A watchdog in the ``fb_clk`` domain clears ``locked``, asserts ``hold`` and returns ``hold_level`` to vmid after four ``fb_clk`` cycles without a ``ref_clk`` edge, and clears the window counters. When the reference returns the logic goes back through the 64-cycle bias wait with ``settle`` high, because the offset current's switched-capacitor reference stops with ``ref_clk``. A search or calibration that the loss cut short is run again in full. After a loss during acquisition or lock the band and code are kept, unless a restart or ratio write arrived meanwhile. While the reference is away the corrector's integrator runs to a rail, but the corrector still passes an edge of ``ref_p`` and ``ref_n`` in every cycle from the first one after the reference returns, and its duty error is back under 1 % within 80 cycles (ss, -40 C, nominal). ``cal_fail`` is raised when a search or calibration window does not close within twice its length. When the search ends on band 0 with a count above the window length, or on band 7 with a count below it, the band is kept and acquired as usual, because only the loop can show whether the band reaches the target inside the monitor window. ``cal_fail`` is then raised, with the band kept and ``hold`` asserted, if the monitor reports ``vctrl_low`` (band 0) or ``vctrl_high`` (band 7) for 64 consecutive reference cycles of that acquisition, or if lock is not reached within 64 acquisition windows.

The register port (``reg_addr[2:0]``, ``reg_wdata[7:0]``, ``reg_write``, ``reg_rdata[7:0]``) is synchronous to ``ref_clk`` and is live from the third rising ``ref_clk`` edge after ``rst_n`` rises. ``reg_rdata`` is registered and shows the register addressed at the previous rising edge.

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Bits
     - Field
     - Access
     - Reset
   * - 0
     - control
     - 0
     - enable
     - read, write
     - 1
   * - 0
     - control
     - 2:1
     - ratio (0 divides by 12, 1 by 14, 2 and 3 by 16)
     - read, write
     - 2
   * - 0
     - control
     - 3
     - restart, self-clearing
     - write 1, reads 0
     - 0
   * - 0
     - control
     - 4
     - manual mode: the band and code of registers 1 and 4, no search or calibration
     - read, write
     - 0
   * - 0
     - control
     - 5
     - relock on loss of lock
     - read, write
     - 1
   * - 1
     - band
     - 2:0
     - manual band on write, selected band on read
     - read, write
     - 4
   * - 2
     - status
     - 0
     - locked
     - read
     - 0
   * - 2
     - status
     - 1
     - calibration done
     - read
     - 0
   * - 2
     - status
     - 2
     - calibration failed
     - read
     - 0
   * - 2
     - status
     - 3
     - lost lock, sticky
     - read, write 1 to clear
     - 0
   * - 2
     - status
     - 4
     - reference lost, sticky
     - read, write 1 to clear
     - 0
   * - 2
     - status
     - 5
     - gain out of range (the last calibration ended at code 0 or 31), cleared when a search starts
     - read
     - 0
   * - 3
     - count
     - 7:0
     - count of the last window, saturated at 255
     - read
     - 0
   * - 4
     - gain
     - 4:0
     - pump current code in use on read, manual code on write (used in manual mode)
     - read, write
     - 24
   * - 5
     - gain count
     - 7:0
     - count difference of the last calibration, saturated to 0 to 255
     - read
     - 0

Addresses 6 and 7 read 0 and ignore writes. In reset the outputs are ``enable`` 0, ``settle`` 0, ``hold`` 1, ``hold_level`` 0, ``div_rst`` 1, ratio 2, band 4, gain 24, ``locked`` 0 and ``cal_fail`` 0. To start in a known band and code without a search or calibration, write the band to address 1 and the code to address 4, and then 0x3D to address 0 (enable, ratio 16, restart, manual mode, relock). A restart or ratio write made during the 64-cycle bias wait takes effect when the wait ends, so the offset current has settled before ``hold`` falls.

.. list-table:: Start-up sequence at every ratio, from the ``logic`` bench with the oscillator model fitted to the tt band table
   :header-rows: 1

   * - Step
     - Reference cycles
     - Time
   * - reset synchroniser
     - 4
     - 0.06 us
   * - bias wait with ``settle`` high
     - 64
     - 1.02 us
   * - band search, windows of 16, 16, 32 and 32 cycles on ``fb_fast``
     - 132
     - 2.11 us
   * - gain calibration, two settles of 16 and two windows of 64 cycles, then 16 cycles back at vmid
     - 188
     - 3.01 us
   * - divider restart
     - 2
     - 0.03 us
   * - acquisition and four exact 16-cycle windows
     - about 115
     - 1.84 us
   * - locked after reset release
     - 505
     - 8.07 us

Logic implementation
~~~~~~~~~~~~~~~~~~~~

The ``flow`` bench (``flow/run_flow.py``) takes ``bazlo_ctrl`` through the stock OpenROAD-flow-scripts on sky130hd with ``flow/config.mk``, repairing the slow and fast corners together with a fixed seed on two cores. It then times the routed layout once with only the slow Liberty (ss, 100 C, 1.60 V, the kit's maximum RC rules) and once with only the fast one (ff, -40 C, 1.95 V, minimum RC rules), with 5 % derate on cell and net delays, and counts routing rule markers and antenna violations on the final layout.

.. list-table:: Clocks in ``flow/bazlo_ctrl.sdc``
   :header-rows: 1

   * - Clock
     - Period
     - Basis
   * - ``ref_clk``
     - 16 ns
     - 62.5 MHz reference
   * - ``fb_fast``
     - 3.158 ns
     - 1.9 GHz divided by 6 (ratio 12), above the 1.85 GHz that the V-to-I's current limit allows band 7 at ff, -40 C
   * - ``fb_clk``
     - 6.316 ns
     - 1.9 GHz divided by 12

The window is launched on the falling ``ref_clk`` edge, and that half-cycle path is timed. Every crossing into a two-stage synchroniser is held to half a period of the capturing clock with no hold check, and so are the asynchronous inputs ``rst_n``, ``vctrl_low`` and ``vctrl_high``. The window counts reach ``window_count`` without a synchroniser, two ``ref_clk`` cycles after the acknowledge shows the counter stopped, so they are held to one reference period. The watchdog's reset is released from ``enable`` and ``div_rst`` while the divider holds ``fb_clk`` stopped, and is held to a quarter of the reference period. The watchdog's flag reaches ``hold``, ``hold_level`` and ``locked`` through gates alone and is held to half a reference period. The clocks are not grouped, so a crossing left out would fail setup. Register inputs and every output have 30 % of the reference period outside, and outputs drive 10 fF.

Global routing keeps 80 % of met1 free for the pins' access vias, so the horizontal runs go to met3, and every cell has one free site beside it. Pin access runs once, in detailed routing, with one access point a pin, and again there after the antenna repair, as the stock flow does. The repair at global routing is skipped, because it repeats the one after the clock tree. The flow runs on one thread.

.. list-table:: ``flow`` bench, ``signoff sim`` on revision be712f8, routed layout
   :header-rows: 1

   * - Figure
     - Slow corner
     - Fast corner
   * - Worst setup slack
     - +0.182 ns (``fb_fast`` counter)
     - +1.212 ns
   * - Worst hold slack
     - +0.361 ns
     - +0.100 ns
   * - Standard cells, fill and taps left out
     - 1581
     -
   * - Standard cell area
     - 15452 um\ :sup:`2`
     -
   * - Routing and antenna violations
     - 0
     -
   * - CPU time of the flow and both timing runs
     - 250 s
     -

Closed loop
-----------

The whole loop on transistors takes over 30 minutes of one core a corner, so the ``loop`` bench uses the two runs that the specification allows. After the block runs that the ``model`` bench also makes, the settling run starts ``bazlo_ctrl`` (through ``d_cosim``) from reset with every analog block on transistors except the ring and divider, which are the fitted Verilog-A oscillator and divider of the behavioural model, driven by vctrl and by the transistor bias's offset current. The logic goes through its 64-cycle bias wait with ``settle`` high, takes the band and the pump code preset by register in manual mode (the code that the calibration would pick for that band, from the model's counts), restarts the divider and releases ``hold``, and the run continues for 195 reference cycles. The bench fails if the logic's ratio, band or code pins differ from those that the behavioural oscillator and the model run at. Lock means that over the last 0.5 us every reference period holds exactly 16 oscillator periods and both cells' phase errors stay within 50 ps, read at the detector's input threshold measured at the corner. The behavioural loop is started from the same state, driven by the recorded reference edges, and compared with each cell's phase error over the first 2 us. The transistor run then takes over the settled state of every block, trims the filter until the transistor ring runs within 0.02 % of 1 GHz, and runs ten reference cycles with the feedback placed 30 ps late. After the fifth cycle the reference source moves 60 ps later, so the feedback leads for the last five. Every period must hold exactly 16 output periods, and the half with the later feedback must put more net charge on the filter. ``locked`` needs the settling run's lock, the right count and the right sign. Power is the supply's average over the ten cycles.

The settling run uses the Verilog-A oscillator, so the transistor V-to-I, ring and divider are also driven open loop with the settling run's vctrl and offset current (0.5 ns means), their divider released at the instant at which the logic released it. The transistor divider's count is read at each Verilog-A ``fb_p`` edge, a steady rate fitted over the last 0.5 us is removed as a frequency offset that the closed loop takes up in vctrl, and the largest remaining difference over the 2 us compared span, in % of the initial phase error, is ``model_err_osc_pct``. ``model_err_pct`` is the worse cell's comparison plus that figure.

The plot below is the settling run at tt of the clean-clone CI run of 05550fd, on the drawn ring, with the model started from the same state (``model/plot_lock.py``). The divider is released with vctrl at vmid, 80 mV above the lock point of band 5, so the first compared error is about 5 ns.

.. image:: plots/lock_transient.png

.. list-table:: ``loop`` runs of the clean-clone CI run of 6fb12d3 at each corner (GAIN_TARGET 52), drawn ring extracted
   :header-rows: 1

   * - Corner
     - Locked, logic's own ``locked``
     - Preset code
     - Static phase error, cell A and B, offset current held (ps)
     - Settling run's end, cell A and B (ps), vctrl slope (mV/us)
     - Settling (us)
     - Model error, cells plus oscillator (%)
     - Ring off the settled point, trim (mV)
     - Power (mW)
     - CPU (s)
   * - tt
     - 1, 0
     - 16
     - +13.1 and +11.2
     - +15.8 and +13.2, -1.01
     - 1.49
     - 1.5 + 2.4
     - +0.28 %, -7.7
     - 4.27
     - 1970
   * - ss
     - 1, 1
     - 25
     - +8.8 and +10.4
     - +4.0 and +6.7, +0.47
     - 1.07
     - 2.3 + 6.9
     - +0.27 %, -16.1
     - 4.04
     - 1858
   * - ff
     - 1, 1
     - 10
     - +5.1 and +1.0
     - -20.2 and -25.9, -2.19
     - 1.51
     - 0.8 + 3.2
     - +0.28 %, -4.5
     - 4.88
     - 2522

The transistor run counted exactly 16 in every period at every corner. Its lagging half put +4.5 fC of net charge on the filter at tt, +8.2 fC at ss and -0.2 fC at ff, and its leading half -9.6, -30.8 and -6.9 fC, so the later feedback always gave the more positive charge. At tt the logic's own ``locked`` output had not risen by the end of the settling run, as it had at ss and ff and at every corner on the ring's schematic (revision a35a133), and the phase settled within 50 ps later there than before (1.49 against 1.00 us after the first compared edge). The cause has not been traced. ``locked`` in the table is the bench's own reading over the last 0.5 us, which the ``lock`` rows judge. The static phase error is read in 40 further cycles from the settled state with the offset current that the behavioural ring sees held at its last value. No row judges it, so the static run is left out of CI and runs under ``make static`` (the ``loop`` bench with ``LOOP_STATIC=1``); the run at tt on revision 52d6e48 gave +16.6 and +9.7 ps, with vctrl moving -0.06 mV/us, 483 s of one core. What remains is the pumps' charge at zero phase at the lock point and the corrector's skew of ``ref_n`` against ``ref_p``. The sliced pumps made the bench two to three times slower than on revision 2a9a2f8, most of it in the settling run (2340 s at tt).

The whole transistor loop (``loop --full``, 2.5 us from a 1 ns phase error, trap with a 20 ps maximum step, sources in place of the logic) was also run at tt and ss on revision 41bfe09, before the bias and corrector changes of revisions 24ce234 and 2a9a2f8, and has not been run since. It locked at both, with +16.7 and +11.5 ps at tt and +27.7 and +24.7 ps at ss, settling in 0.36 and 0.31 us, and its model error was 8.3 % and 17.3 %. It took 2290 and 2090 s of one core for the transistor run alone. At ff it did not finish within the bench's 60 minutes on a loaded machine.

Behavioural model
-----------------

The ``model`` bench measures, at its corner, the band table over the judged window, the pump currents at the top code, the detectors' reset pulse and the charge slope near zero phase at the pump code that the logic picks for the lock band (one run of both cells, fed by the corrector's own output drivers and the divider's replayed edges, with the feedback at zero lag and 20 ps late and early; the charge gain is the mean slope of both cells over the current at that code), the lag of the ring frequency behind a 50 mV vctrl step through the transistor V-to-I and ring, the divider's and corrector's delays, the filter (fitted to its AC impedance with the V-to-I and monitor gates on vctrl) and the offset current's settling with ``settle`` high and low. These set a behavioural loop in ngspice: the oscillator and divider in Verilog-A, compiled by OpenVAF, with ``fb_fast``, behavioural detectors and pumps with the measured delays and the current of the logic's code, the filter with hold switches on cp, C1 and vctrl to the selected level, and ``bazlo_ctrl`` through ``d_cosim`` in Icarus. Its cold start at ratios 12, 14 and 16, with the band search and the gain calibration, gives the lock time.

The bandwidth and phase margin come from a sampled-data model of the loop. Each detector update delivers a charge packet of the measured charge slope times the timing error, and the path from packet to feedback timing (the filter with C2 and the third pole, the V-to-I and ring lag, the oscillator and the divider delay) is summed exactly over the 8 ns updates. The judged bandwidth is the closed-loop -3 dB frequency from reference phase to output phase. Every band that holds 750, 875 or 1000 MHz inside the judged window is swept at the vctrl where it would lock and at every code that the logic can pick from its two counts, computed by the same integer arithmetic as ``bazlo_gain_code`` from the fitted band curve. The drift check (``benches/drift.py``) repeats the sweep at each temperature end of the ``osc`` runs with the code found at the other end, using the pump current and filter that the ``osc`` bench prints at each end.

.. list-table:: ``model`` runs of the clean-clone CI run of 6fb12d3 at each corner (GAIN_TARGET 52), drawn ring extracted
   :header-rows: 1

   * - Corner
     - Kvco at the 1 GHz lock point (MHz/V)
     - Top-code current UP and DN (uA)
     - Charge slope over current, tuning lag
     - R1, C1, C2
     - Codes
     - Bandwidth (MHz)
     - Least margin (deg)
     - Lock (us)
   * - tt
     - 369 (band 5)
     - 60.2 and 60.5
     - 1.26, 1.91 ns
     - 10.0 kOhm, 29.9 pF, 1.97 pF
     - 14 to 18
     - 2.09 to 2.87
     - 54.3
     - 8.42
   * - ss
     - 169 (band 7)
     - 62.0 and 62.2
     - 1.37, 2.53 ns
     - 12.0 kOhm, 33.5 pF, 2.21 pF
     - 22 to 26
     - 2.89 to 3.44
     - 52.5
     - 7.70
   * - ff
     - 623 (band 3)
     - 57.8 and 58.5
     - 1.24, 1.63 ns
     - 8.37 kOhm, 26.6 pF, 1.75 pF
     - 7 to 12
     - 1.64 to 2.37
     - 47.4
     - 8.42

GAIN_TARGET was chosen by sweeping it over the model runs of the clean-clone CI run of 9919ee7, on the ring's schematic, and the drift cases of the ``osc`` runs at both temperature ends, taking the value that keeps every bandwidth nearest 2.5 MHz on a logarithmic scale. Over all of them 51 gives 1.65 to 3.80 MHz with at least 47.8 deg of margin. On the drawn ring 51 left 1.48 MHz at tt, -40 C in the drift check, so the RTL holds 52 (design notes).

Reference spur
--------------

The ``spur`` bench (``benches/spur.py``) finds the 62.5 MHz sideband that a duty error of the corrected reference leaves at ratio 16 and 1000 MHz. With a duty error, ``ref_n`` rises early or late against ``ref_p``, and the loop locks where the two cells' net charges cancel, so cell A puts +dQ and cell B -dQ on the filter every period. That train has a 62.5 MHz component of amplitude 4 dQ/T_ref.

Each run takes its own mismatch sample through these steps:

#. The bias cell runs for 64 reference cycles with ``settle`` high, which gives the offset current and the ladder levels (vmid, the hold levels vup and vdown, and vlo and vhi).
#. The V-to-I and the drawn ring, fed by that offset current and loaded by the divider's clock input and the output buffer's input stages, are stepped through every band at vmid on the ``osc`` bench's segments. The band nearest 1000 MHz is kept, as the search keeps it, and is then stepped to vup and vdown. The pump code comes from those two frequencies by the integer arithmetic of ``bazlo_gain_code`` with the RTL's GAIN_TARGET. Of the codes that the count window's phase allows, the larger is taken. The lock point and Kvco come from the quadratic through the three points of the band.
#. The transistor divider, clocked at 1000 MHz by a sine through 2 kohm and loaded by the detectors' input inverters, gives the offsets and rise times of ``fb_p`` and ``fb_n``, and the delay of the corrector's output driver is read in the same run.
#. Both detector/pump cells, the pump buffer and the bias run at the calibrated code with the filter node held at the lock point by a source, and each cell's current is read on its own probe. ``ref_p`` and ``ref_n`` come from copies of the corrector's output drivers, fed by sources that carry duty 0.49 or 0.51, rather than from the corrector held at a trim. ``fb_p`` and ``fb_n`` are the divider's edges replayed. Four reference cycles place the feedback at two lags around each duty's expected lock. Where the zero of the total charge falls outside a duty's two lags, a second run of two cycles places them 30 ps either side of that zero, so the judged pair always straddles a measured lock. The lag at which the total charge is zero is interpolated, and dQ = (Q_A - Q_B)/2 is taken there.
#. The filter is fitted to its AC impedance at the lock point (as in the ``model`` bench), and the ripple is Vm = (4 dQ/T_ref) ``|Z(62.5 MHz)|`` on vctrl. The spur is 20 log10(Kvco Vm / (2 f_ref)) dBc, and ``spur_dbc`` is the worse of the two duty signs.

The detector run uses the simulator's own time steps with ``trtol=1``. While the pumps rest ngspice takes 0.5 ns trapezoidal steps, over which the probe current rings from point to point, so each cycle's charge is summed over whole steps with its window ends moved to the nearest time point. Summed so, the bench's runs agree with reruns at a 5 ps maximum step within 4.2 ps of lock lag and 0.1 fC (hand reruns of seven tt and ff samples with signoff's ``.spiceinit``, design notes). The same deck, divider run and charge sum (``benches/detector_pair.py``) give the ``loop`` and ``model`` benches their detector figures.

Ratio 16 is the worst case. The duty error moves ``ref_n`` by a fixed 160 ps at every ratio, so dQ scales with the pump current and the spur with Icp Kvco. The calibration holds Icp Kvco/N to within one code step (12.5 %), so Icp Kvco at ratio 14 is at most 14/16 x 1.125 = 0.98 of its value at ratio 16, and at ratio 12 at most 0.84. The sideband in dBc does not depend on N.

The figures below are from ``signoff sim`` of the ``spur`` bench with the eight mismatch samples that the row judges at each corner (the samples of CI, seeds 1 to 8), schematic with the ring extracted, on revision 224cde4. A run of all 24 on revision 3b41eec, where the bench shares its deck with the ``loop`` and ``model`` benches, gave the same worst figure, -59.78 dBc at ff sample 1, and 1645 s of one core for the 24 runs.

.. list-table:: Reference spur, ratio 16, 1000 MHz, eight mismatch samples a corner
   :header-rows: 1

   * - Corner
     - Worst spur_dbc (sample)
     - Lock lag at duty 0.49 (ps)
     - Lock lag at duty 0.51 (ps)
     - abs(dQ) (fC)
     - CPU a run (s)
   * - tt
     - -61.55 (3)
     - -101.9 to -48.8
     - +59.0 to +109.2
     - 1.27 to 1.97
     - 57 to 80
   * - ss
     - -61.78 (5)
     - -104.3 to -60.6
     - +59.2 to +96.8
     - 2.92 to 5.20
     - 56 to 61
   * - ff
     - -59.78 (1)
     - -109.5 to -61.8
     - +52.0 to +98.3
     - 0.55 to 0.97
     - 52 to 76

Every one of the 24 runs runs through, and the worst, -59.78 dBc at ff, lies 24.8 dB inside the -35 dBc limit. The second detector run was needed in tt sample 6 and ff sample 6, where its zero lay 3.4 to 4.2 ps from the first run's estimate. The CPU figures were taken with three bench runs on the machine at a time and other work beside them.

Crossings
---------

``make crossings`` runs each block's shortest bench at the crossings that the ranges allow beside the three corners: ss transistors at -40 C and 1.71 V, ff transistors at 125 C and 1.71 V, ss transistors with passives low and ff transistors with passives high. On revision 292be8b every block worked at every crossing, the corrector at worst 0.85 % of duty over its sixteen runs a case (ss transistors with passives low) and the divider with exact counts (``doc/crossings.rst``, schematic with the ring extracted).

Not yet built or not met
------------------------

The jitter estimate and the noise-path fault are not built. The corrector's trim range has not been measured under mismatch. No block but the ring is drawn. The pumps' zero-phase offset reaches +47 to +61 ps at the top of the window at ss and at ss, -40 C against the 10 ps aimed at, and their charge slope near zero phase is 1.2 to 1.7 times the current, which the model takes from its own measurement. The V-to-I's zero point is 0.49 V at ss, -40 C against the 0.4 V planned. The planted fault that draws the pump reference's PTAT resistor twice as long moved ``bandwidth_min`` to 1.23 MHz at tt and 1.42 MHz at ss in the clean-clone CI run of a35a133, and is now caught by the own check of the top-code pump current at tt (``make pump-check``), because the row's rerun at three corners took most of the fault phase. The ``loop`` bench's settling run takes 2350 to 2670 s of one core a corner, so the clean-clone CI run of dfad066 took 4091 s on 8 cores and ``make test`` 20668 s of one core on this machine, against 45 minutes and 9000 s, with never more ngspice processes than cores (design notes, CI time on 8 and on 2 cores). Every row that is not met and every missing part is listed with its reason in ``signoff/pending``.
