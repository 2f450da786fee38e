Design notes
=====
Each entry is a design failure met while the loop was built and taken to the corners, with its cause and the fix that was taken. Entries marked open are not fixed yet and stand in ``signoff/pending``. The figures come from block benches run at the typical corner unless the entry says otherwise.

Loop filter and window monitor
------------------------------

Low comparator hysteresis of 75 mV
   Cross-coupled loads at 1.5 times the diode loads gave far more hysteresis on the PMOS-input comparator, whose pair runs in stronger inversion at 2.5 uA than the NMOS pair. The ratio was cut to 1.2, which gives about 23 mV.

Low comparator offset of 7 mV (one sigma)
   The 1/1 um NMOS loads matched poorly. Loads of 2/2 um bring it to 3.9 mV over eight mismatch samples.

High comparator hysteresis of 6 mV at ss and -40 C
   The 1/1 um PMOS diode loads needed about 1.25 V of gate drive and pushed the NMOS pair into triode. The loads were widened to 6/1.5 um, which restores 17 mV there.

Hold switch too weak on the pump node
   At 1/2 um the switch did not bring vctrl within 1 mV of vmid in 4 us at ss. It was doubled to 2/4 um. What remains is the R1 C1 time constant, which the switches do not bypass.

Pole-zero analysis did not converge
   ngspice's ``pz`` reached its iteration limit with the monitor in the deck, so the filter's poles are fitted to its AC transimpedance instead. The fit agrees with a hand calculation within 1 %.

Hold settled through R1
   The hold switch tied only cp and vctrl to vmid, so C1 settled through R1 and a new level took about 2 us. C1 now has its own transmission gate (8/0.15 um low-threshold NMOS, 16/0.35 um low-threshold PMOS), and all three switches are driven from one level node. The window ladder gives the levels as taps at vmid + 0.25 V and vmid - 0.25 V (``vup``, ``vdown``), and a tree of minimum gates selected by ``hl0`` and ``hl1`` passes one of them to a unity-gain buffer that drives the level node.

Ladder too weak to drive C1
   The ladder carries about 28 uA, so its taps have about 16 kOhm behind them. A 0.5 V step on 30 pF to within 1 mV needs about 1.5 kOhm in all, and a ladder that stiff would draw about 1 mW. The taps now only see gates, and the buffer supplies the charge.

Single-pair buffers ran out of headroom
   At ss and -40 C the low-threshold NMOS and PMOS thresholds both sit near 0.69 V. An NMOS pair with its body on the tail left its tail at 22 mV at the low level (0.58 V) and settled to it in 484 ns, and a PMOS pair with its n-well on the tail left 34 mV across its tail at the high level (1.05 V) and took 700 ns. The buffer is now two followers in parallel on the same output, one of each type. Near either level the follower that still has headroom holds it, and in the middle both share it. The high level rests on the NMOS follower alone, so it takes twelve units of its bias (about 125 uA at tt) and the PMOS follower seven (about 85 uA), which brought the step to the high level at ss and -40 C from 283 to 240 ns, inside the 16 reference cycles that the logic waits.

Short input pair read the drain mismatch
   With a 0.5 um PMOS pair the level stood 15 mV below ``vup`` and 14 mV above ``vdown`` at tt, because drain-induced barrier lowering turned the different drain voltages of the two halves into an offset. A 1 um pair and 2 um mirrors bring this to -3 and +6 mV.

Level select kicked by the buffer input
   The input pairs' gate-to-well capacitance, with the wells on the tails, dragged the buffer input 65 mV past vmid while the output slewed up from ``vdown`` at ss and -40 C, because the minimum select gates and the ladder left about 30 kOhm behind it, and the step took 329 ns. Wells on the rails removed the kick but slowed the other steps (358 ns worst). Select gates four times minimum bring the worst step to 283 ns.

Mirror diode squeezed the pair at ff and 125 C
   At ff and 125 C the NMOS mirror of the PMOS follower needed 0.85 V, which left 0.11 V across the input device and put the low level 21 mV high. The mirror was made four times wider (64/2 um).

Hold switch leakage
   The buffer stays on whenever ``enable`` is high and holds the level node at vmid in lock, so each off switch has its gate at a rail and at most a few hundred mV across it. A floating level node would instead be pulled to a rail by the buffer's own devices, and a low-threshold PMOS switch with no gate drive leaks 0.1 to 0.4 uA per um at ff and 125 C.

High threshold above the pump window at ss
   The threshold ladder runs from vdd, so at 1.71 V ``vctrl_high`` asserts at 1.116 V (125 C) and 1.108 V (-40 C), and ``vctrl_low`` at 0.513 V, on the window monitor bench. The earlier pump held only up to 1.10 V at ss and 125 C at its 32 uA, so a lock point between 1.10 V and the trip point was neither held nor flagged. The rebuilt pump must hold the monitor's trip points at its top code. The thresholds were not moved, so the ``osc`` range rows keep their judged window.

Detectors, pumps and pump buffer
--------------------------------

Pump buffer latched at the rail
   The input was on the diode side of the mirror load, which made the feedback positive, so vbuf sat near 1.77 V. The input gates were swapped.

Buffer error of -23 mV at 1.2 V
   The first-stage PMOS loads dropped too much gate voltage and pushed the input pair into triode at high input. Wider loads (4/0.5 um) and output device (64/0.5 um) bring the error under 2 mV from 0.5 to 1.2 V.

Precharged detector in place of the NAND detector
   The first detector was a pair of precharged dynamic flops with a self-timed reset and no delay element, and an earlier version of this page described a delay chain and NOR that it never had. It was replaced by the tristate NAND detector of the specification, with input inverters, a NAND latch and a NAND3 output gate on each side, and a reset from a NOR of both outputs whose series pull-up is the explicit delay.

Reset pulse of 800 ps in the first NAND detector
   The NAND3 outputs drove the pump switches through a pass gate and the delay inverter was long. The reset now comes from the inverted outputs through the NOR, with buffered outputs, which gives 243 ps at tt and 192 to 310 ps over the corners.

Pump offset of -5.8 fC a cycle with 1/0.5 um steering switches
   With about 1.2 V of gate drive the PMOS switch passed its current only with its gate fully at ground, which gave about -190 ps of static phase error and an unlocked loop at tt. The switches are back at 4/0.15 and 2/0.15 um.

Charge from break-before-make steering
   ``up`` switched ahead of ``upb``, so both PMOS switches were briefly off and ``srcp`` rose 40 mV, which then dumped into ``cp`` (+0.7 fC). Separate skewed drivers now make ``up`` and ``upb`` cross low and ``dn`` and ``dnb`` cross high, so one switch of each pair always conducts. The ``upb`` driver is sized so that the effective widths of the two switch halves match over the window (+0.5 fC before).

Residual charge at the window ends
   At 0.5 V the PMOS switches saturate and at 1.2 V the NMOS switches do, and their larger gate capacitance couples the gate edges into ``srcp`` and ``sinkn``, costing 0.3 to 0.45 fC against mid-window. Low-threshold NMOS switches cut this by only a quarter and were not taken. The worst static offset on the pump bench is -14 ps (ss, 125 C, 1.2 V).

DN current rose 3 % over the window
   Channel-length modulation of the sink, with 0.48 to 0.85 V across it, caused it. Self-cascode mirrors on both sides bring the variation to 1.5 to 2 %.

Pump buffer out of saturation at ss and -40 C
   The standard PMOS loads needed 1.2 V of source-gate voltage and the tail sat at 16 mV with a 0.5 V input. Low-threshold loads and output device, a 120/0.5 um low-threshold input pair with its body on the tail, and a 4 uA tail leave 6 mV and 195 mV of margin at the window ends. The input pair needs its own p-well in a deep n-well in layout.

Hold switch PMOS never conducted
   With vmid at 0.85 V and its body at vdd its threshold was 1.14 V, so only the NMOS conducted (47 kOhm at ss, -40 C). Low-threshold devices give 2.1 kOhm at ss, 125 C and 2.7 kOhm at ss, -40 C.

Pump bench threshold sweep of 117 s
   Under the project's ngspice settings every DC point needed gmin stepping. The bench ramps the inputs up and down instead and averages the two crossings.

False non-monotonic charge curve at ss and -40 C
   With 50 ps steps the integrated charge was 0.2 fC off. The bench runs with ``trtol=1``, which agrees with 5 ps steps within 0.02 fC.

Pump current of 35.7 and 27.4 uA at 0.5 V
   A bench fault, not a circuit one: the filter's hold switch in the pump bench tied vctrl to a fixed vmid, which then discharged through R3 into the pump node. The bench now makes vmid follow the pump node.

Slices in the pump cell
   Each pump is eight identical slices (``pump_slice``), each with its own self-cascoded source and sink, steering pair, dummy and switch drive, and 1:1 with the pump's reference diodes. A slice is turned off by taking its mirror gates to the rails through long gate switches, so no switch is in series with ``srcp``, ``sinkn`` or the output. Slice 0 is always on and the coarse code c turns on 1, 2, 4 or 8 slices.

Idle slices pumped charge at the low codes
   In the first cut the steering switches of all eight slices were driven straight from the detector, so the seven idle slices at code 0 kept toggling with no current behind them. Their switch charge and the leakage gathered on their floating ``srcp`` nodes reached the output every cycle: at ss, 125 C the charge at zero phase was 0.68 fC against 4 uA (an offset of 170 ps), and 0.30 fC at 0.55 V at ss, -40 C. Each slice now drives its own switches through a NAND and a NOR gated by its enable, and an idle slice holds its output switches off and its buffer-side switches on, so nothing of it toggles and its source leakage goes to vbuf. At ss, -40 C and 0.85 V the offset at code 0 became +10.8 ps (hand run with signoff's ``.spiceinit``).

Leakage of the slice gate switches into the reference
   With minimum-length gate switches the UP current at ff, 125 C was 2.5 % below the DN current at code 7 (10.47 against 10.74 uA, DC run by hand with signoff's ``.spiceinit``). The PMOS half of each idle slice's transmission gate held about 30 nA at zero gate drive with 1 V across it, and that current went into the pump's PMOS reference diode in place of the bias cell's. The gate switches, their pull-offs and the fine-code switches in the bias cell are now 1 um long, which brings the mismatch to 0.4 %.

Pump reference with a PTAT current
   The pump reference in the bias cell is a loop of its own: a 1:8 PMOS input pair in weak inversion holds ``ptat_sense`` at about n kT/q ln 8 above ground (92 mV at -40 C and 146 mV at 125 C at ss), across a res_high_po resistor (``xrptat``). A first cut added a fixed share from the main reference (vlo across ``xrref``) and rose only 1.36 times at ss and 1.33 times at ff from -40 to 125 C, because the resistor itself rises 9.2 % over that range. Without the fixed share the unit current rises 1.50 times at ss and 1.48 times at ff. The current still follows the res_high_po corner, as the filter's R1 does.

Fine code in the reference diode
   The PTAT current feeds one diode of 15 - f units, eight fixed and 4, 2 and 1 switched at their gates by g2, g1 and g0. Every output (``ip_a``, ``ip_b`` and, through a PMOS diode, ``in_a`` and ``in_b``) is eight units, so it carries 8/(15 - f) of the reference. UP and DN of both cells follow the one diode. The first cut had plain l = 2 um outputs, and the DN path through the extra PMOS mirror came out 2.5 % above UP at ff, 125 C. All units and outputs are now self-cascoded like the pump mirrors.

Pump buffer sink
   The buffer's 80 uA sink is now eight gate-switched slices of 15 uA each, turned on with the pump slices (1, 2, 4 or 8), so the buffer can still take one cell's full current at the top code.

Charge gain of 1.34 on the previous pump
   On the pump bench at ss, 125 C the charge slope at mid-window was 0.0338 fC/ps against a DC current of 25.3 uA, 1.34 times. A hand run of the same deck with signoff's ``.spiceinit`` gave the parts. Between -20 and +20 ps of skew the reset edge moved 18.7 ps, but the UP switch pulse widened by 21.5 ps and the DN switch pulse narrowed by 26.6 ps, so the net width changed 48 ps for 40 ps of phase (1.20 times). The DN driver turned its switch off on a 0.5 um pull-down whose edge had not settled when the reset came, so its end moved less than the reset. The other 0.06 was a slow tail after the pulse: while one pump steers alone, vbuf dips about 1 mV and the buffer's recovery over several ns couples through its input pair's gate capacitance into cp. That charge returns over a full cycle in steady state, but it falls partly outside the bench's 8 ns window.

Driver with one topology for UP and DN
   Both sides of the detector now use the same driver: a buffer inverter, then an inverter path and a pass-gate path to two final inverters of equal rise and fall. In each pump slice a NAND gated by the slice enable drives the PMOS output switch (from ``up``) and the NMOS buffer-side switch (from ``dn``), and a NOR drives the other switch of each pair (from ``upb`` and ``dnb``).

Truncated pulses at ss, -40 C
   The first version of that driver had minimum first stages and a weak cross-coupled pair between the two paths. At ss, -40 C the first inverter reached only 1.24 V before the reset returned, so neither output switch turned on at zero phase and the charge at +-5 ps was near zero (a dead zone). The latch was removed and the first stages were enlarged, which gives full pulses of about 300 ps at the switch gates.

Steering pairs that did not switch together
   With the first slice gates (NOR pull-downs of 0.42 um) the buffer-side PMOS switch turned on 77 ps after its output switch turned off, and the DN output switch stayed on 48 ps after its buffer-side switch had turned on (ss, 125 C, code 31, 0.85 V). The DN switch pulse was then 73 ps wider than the UP one, and the offset was -32 ps at 0.85 V and -46 ps at 0.55 V on the pump bench. The NOR pull-downs are now 1 um and the pass-gate path's final inverters are symmetric, so each pair crosses within a few ps at turn-off. A hand run of the same deck (signoff's ``.spiceinit``) then gave -2 ps at 0.85 V. A version that made each buffer-side drive by inverting the output-switch drive in the slice gave equal switch widths but left one inverter delay between the switches of each pair, a gap on one edge and an overlap on the other, and -6.2 fC (-100 ps) at zero phase, so it was not taken.

Charge gain still above the pump current (open)
   The pump bench now prints the small-signal charge gain of each cell and code at 0.85 V, the charge slope between -5 and +5 ps over the DC current (``charge_gain_factor_*``). On the present cells it reads 1.41 to 1.47 at ss, 125 C and 1.18 to 1.33 at ff, -40 C, so the detector and pump still deliver more charge per ps of phase than the current alone gives. The model should take this factor per corner from the bench until the cause is removed. On the previous cells the same ratio came from the widths of the switch pulses, which moved 1.2 ps per ps of phase, with 0.06 more from the buffer tail.

Switch charge at the window ends
   The eight slices carry four times the switch width of the previous pump. At ss, 125 C the zero-phase charge at code 31 was -1.25 fC at 0.55 V and +1.44 fC at 1.15 V (-21 and +24 ps), the switch saturation effect already noted for the previous pump. Halving the switches (1 um PMOS, 0.84 um NMOS) brought 1.15 V to +12 ps and left 0.55 V at -22 ps, so the low end is not switch charge alone and stays open.

Zero-phase offset over the window and codes (open)
   On the pump bench at revision 7dc99a9 (schematic, through ``signoff sim``, -40 C through ``--at temp=-40``) the mid-window offset is -8 to +1 ps at tt, -7 to +14 ps at ss, 125 C and -6 to -1 ps at ff, -40 C over codes 0, 15 and 31, but +24 to +53 ps at ss, -40 C. At 1.15 V every corner reads +9 to +61 ps, worst at code 0, and at 0.55 V ss, 125 C reads -22 ps. The slice gates fix the steering pair's timing at one corner only, because the NAND and NOR paths from ``up`` and ``upb`` do not track over process and temperature, and the switch charge at the window ends does not fall with the current below one slice's full current (code 0 runs each slice at 8/15 of it). Both remain to be done.

Oscillator path
---------------

Ring near 220 MHz in the first cut
   The pfet_01v8 starving devices need about 1.4 V of gate drive at 100 uA, so the small V-to-I diode put vp at 0.38 V and the long inverters were far too weak. Wider diodes and minimum-length inverters (2 um NMOS, 6 um PMOS) fixed it.

V-to-I input device out of saturation
   Its drain sat on the PMOS diode, below its own source at vctrl 1.2 V at ss and -40 C. The signal current is now folded through a separate wide PMOS diode onto the offset node, so ``bias`` sources ``ioff`` into ``v2i``.

Frequency barely followed the current
   A starving ratio of 8 never limited the inverter current, so the band span was about 6 %. A ratio of 2.75 with stronger inverters gives about 17 % over 0.5 to 1.2 V.

Uneven band steps
   Equal wire loads on every bank node left unequal off-state capacitance, giving a 13 % step between bands 3 and 4 against 9 % elsewhere. The wire estimate now scales with the bank unit count.

Bias settling of 1.75 us with ``settle`` high
   The reference amplifier slewed into 7 pF. A doubled tail current and about 1 pF of compensation give 0.91 us to 99 %.

Corner spread of the band frequencies
   At ss the top band reached only about 890 to 950 MHz and at ff the bottom band started near 1000 MHz. Varying one factor at a time at band 5 and vctrl 0.85 V gave: transistor corner -11 % and +14 %, resistor -6 % and +7 %, MIM capacitor -13 % and +15 %, supply -8 % and +7 %, temperature -3 % and +2 %. A first attempt referenced the offset current to transistor thresholds, with wider inverters and a longer degeneration resistor, and cut the product of the worst spreads from about 2.34 to 1.99 against about 1.54 needed, so it was not taken.
   The offset current now comes from a switched-capacitor reference: 43 MIM units of the ring's own size are charged to ``vlo`` at 62.5 MHz by ``ref_clk``, and an amplifier with a low-threshold follower holds the switched node, so the current follows the bank's capacitance and the supply but not the resistor. Attempts on the way, each run on ring decks at the six corner and temperature cases: low-threshold inverters with C0 of seven units (spread 1.13 at band 0 but a bank ratio of only 1.50), normal-threshold PMOS inverters (spread 1.68 at ff against ss, rejected), starvers of L = 1 um (see below), half the current density (spread 1.39 with too little tuning), starvers 2.5 times wider (spread 1.59, rejected), a PTAT term in the reference (see below), and the kept design with starvers 1.5 times wider, five fixed units and a degeneration resistor of l = 18 um. The ``osc`` bench then meets range and overlap at all six cases, with a spread at one code of 1.41 to 1.50. Its margins are small: 6.6 % at the top of ss, 125 C and at the bottom of ff, -40 C, against the 0.45 to 0.8 that extraction is expected to take off the drawn ring.

Switched-capacitor loop rang
   With the amplifier driving a PMOS source straight onto the switched node, the node's pole near 1 MHz sat inside the loop, and with the gate filter added through ``settle`` the offset current overshot to twice its final value. A low-threshold NMOS follower now makes the node low-impedance, and the mirror diode and the gate filter sit outside the loop.

Settle bypass did not conduct
   The low-threshold mirror gate sits near 1.2 V, where a single NMOS switch barely conducts, and the offset current was 3 uA after 2.6 us. A transmission gate of low-threshold devices replaced it.

Slow start at ss and -40 C
   The amplifier slewed 2.9 pF from 10 uA and the offset current reached 99 % only after 1.8 us. A 20 uA tail, 2 pF of compensation and the new bypass bring it within 99 % 0.8 us after enable at every corner and temperature end.

Long low-threshold starvers
   Starvers of L = 1 um put about 3 pF on ``vp``, so the ring took 25 ns to start at ss, -40 C, and at ff, -40 C it sat at mid-rail at low vctrl and then oscillated with a small swing near 2.8 GHz. Normal-threshold PMOS starvers of L = 0.5 um replaced them.

Starvers in triode at ss and 125 C
   At that current density ``vp`` fell to 0.41 V, so band 7 stopped following the current and stuck near 1 GHz with a gain near 100 MHz/V. Starvers and V-to-I units 1.5 times wider at the same ratio restored the span.

PTAT term over-corrected
   An 8:1 input pair in the reference raised the offset current 12 % from -40 to 125 C. It pushed the bottom of ff, 125 C above 750 MHz and did not help the saturated ring at ss, 125 C, so it was taken out.

Oscillator gain spread (open, first attempt)
   With the ring above, Kvco at the band nearest 1 GHz is 201 MHz/V at ss, 125 C, 320 to 409 MHz/V at tt and 654 MHz/V at ff, -40 C, because the frequency follows the ring current much more closely at ff than at ss, where the starvers approach triode. The ``model`` bench then gives a bandwidth of 1.58 to 2.16 MHz at ss, 3.55 to 4.81 MHz at tt and 5.71 to 9.33 MHz with 40.6 deg of margin at ff, against 1.5 to 4.5 MHz and 45 deg. A lower pump current cannot help, because the spread between ss and ff alone exceeds the three times that the limits allow. This is the first recorded attempt at ``bandwidth_max`` and ``phase_margin``. The next attempt must make the ring's frequency follow I/C at every corner, so that Kvco/f keeps only the spread of the degeneration resistor times the reference capacitor.

Oscillator gain spread (open, second attempt)
   The spread was split on a deck of the ring, the V-to-I, the divider and output loads with an ideal offset current (ss at 125 C and ff at -40 C, vctrl 0.90 V). Kvco/f is 0.21 to 0.27 /V at ss and 0.55 to 0.70 /V at ff, 3.3 times apart at the same band and voltage. Of that, alpha (d ln f / d ln I) gives 1.7 times (0.46 to 0.57 at ss, 0.78 to 0.99 at ff), the V-to-I transconductance 1.36 times (the degeneration resistor alone 1.42, so the input device's 1/gm narrows it slightly) and the ring current 1.13 times. The limits allow about 2.7 to 3 times, so alpha must come down. Twice or four times wider starvers lowered alpha at ss (to 0.23 to 0.43), wider NMOS inverters raised it at both ends alike, and short standard-threshold PMOS inverters fell into a 4 to 5 GHz small-swing mode at ff. Only a lower current per stage (a 2:1 mirror) equalised alpha (0.71 and 0.72 in band 7), but the ring became too slow, and taking out three fixed MIM units to recover the frequency stopped the ring at ff, -40 C in band 7 with every node near 0.9 V. A degeneration resistor of l = 19.5 instead of 18 brought the estimate at tt to 3.32 to 4.45 MHz and left ss at 1.515 MHz and the ss, 125 C overlap at 17 %, with ff still at 5.62 to 8.89 MHz and 42.1 deg, so it was not taken. These runs used the stepped ``osc`` run from before the enable fix below, whose frequencies were about 4 % high. The next attempt needs a ring with a lower current per stage and smaller load and reference units scaled together, checked against the stopped state.

Oscillator gain spread (open, third attempt)
   On the corrected oscillator tables the lock points span Kvco/f of 0.185 to 0.221 /V at ss and 0.515 to 0.907 /V at ff, 4.9 times, against about 2.6 times that the bandwidth limits allow. Doubling the lvt inverters raised alpha at ss, 125 C from 0.44 to 0.55 to 0.66 to 0.82, but at ff, -40 C it rose to 1.2 to 1.4 and the ring slowed from 871 to 631 MHz in band 0, because with both rails starved a strong inverter has an input range in which both devices carry the starved current and the output stalls, and that range shrinks as the current rises. Standard-threshold inverters left the ring unstarved at ff (band 7 flat at 1.86 GHz, alpha 0.27), a MIM reservoir on each starver drain made it run from the reservoirs (alpha 0.06 to 0.26), and an lvt NMOS with a standard PMOS stopped the ring at ff, -40 C with ``o1`` at 0.77 V. The best variant (inverters doubled, two fixed MIM units instead of five, degeneration l = 29) gave 2.15 to 2.52 MHz at ss and 6.61 to 8.87 MHz with 42.1 deg at ff (3.9 times of Kvco/f), but its bands 6 and 7 overlapped only 3.5 % at ss, -40 C and its ``osc`` run at ff, -40 C stopped on a divider count, so it was not taken. This is the third recorded attempt at ``bandwidth_max`` and ``phase_margin``. One inverter size cannot sit at the same point of its stall range at ss and ff, so closing the rows needs a different oscillator structure or a loop gain that follows the band code.

Search residual and temperature drift
   A band that the search picks at vmid at one temperature end must still hold its target inside the judged window at the other end of the same corner. ``benches/drift.py`` (``make drift``) checks this on the six ``osc`` logs of a signoff run. For each target it takes every band that the search of ``bazlo_ctrl`` can end on when each window count may read either whole number next to its true value, and it finds the lock voltage on the band curves fitted as in the behavioural model. On the clean-clone CI run on revision adc0128 of the ``osc`` bench, tt keeps at least 60.4 mV to the window and ff 126.9 mV, but ss misses three cases.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Target
        - Band, picked at
        - Margin at -40 C
        - Margin at 125 C
      * - tt (worst)
        - 1000 MHz
        - 5, 125 C
        - +60.4 mV
        - +248.0 mV
      * - ss
        - 875 MHz
        - 4, -40 C
        - +156.9 mV
        - -96.2 mV
      * - ss
        - 1000 MHz
        - 6, -40 C
        - +267.7 mV
        - -49.5 mV
      * - ss
        - 1000 MHz
        - 7, 125 C
        - -45.3 mV
        - +187.5 mV
      * - ff (worst)
        - 750 MHz
        - 0, -40 C and 125 C
        - +126.9 mV
        - +150.4 mV

   At ss a code drifts -1.1 % (band 0) to -6.9 % (band 7) from -40 to 125 C, and half a band's span at 125 C is 5.3 to 6.7 % of its vmid frequency, so bands 6 and 7 drift by more than half their span. Band 4 drifts by 3.7 %, but at 875 MHz the count at -40 C can pick it 3.6 % below the target at vmid, and together they need 1.192 V at 125 C against a window end of 1.096 V. Exact counts pick the same failing bands, so the ss misses do not come from the count resolution. The window monitor then trips and the search runs again, but the architecture's drift rule is not met. The quadratic fit departs from the measured steps by at most 0.51 % (ss, -40 C), which moves a margin by up to 12 mV inside the window and 19 mV outside it against straight lines between the steps.

   A second attempt gave the offset current a positive temperature coefficient. A 1:3 input pair in the reference amplifier leaves the switched node 52 to 106 mV above ``vlo`` at ss and 72 to 128 mV at ff over -40 to 125 C, and 37 units in place of 43 keep 126.6 uA at tt, 27 C, so the offset current rises about 10 % from -40 to 125 C. A 2:3 pair gave only 3.6 % at ss, and a 1:2 pair with 39 units closed every case with 15.1 mV to spare. With the 1:3 pair the drift check passed at every corner (least margins 112.2 mV at tt, 29.5 mV at ss and 72.5 mV at ff on single-bench ``osc`` runs at all six cases), with the bottom of ff, 125 C at 715 MHz and the least overlap at 22.9 %. It was not taken, because the ``loop`` bench at ss then failed: band 7 locked at 0.652 V, the offset current crept faster after ``settle`` fell (vctrl rising 6.3 mV/us at the end of the settling run against 5.1), the settling run ended with +64.2 and +64.8 ps, over the 50 ps of the lock criterion, and the logic never raised ``locked``. The temperature coefficient must wait until the offset current's slow drift after ``settle`` is understood (``bias_drift``).

   The third attempt is the second one on the bias cell whose drift after ``settle`` was repaired (next entry). The 1:3 pair takes 36 units (18 in each branch), which give 126.2 uA at tt, 27 C, and the offset current rises 10 to 12 % from -40 to 125 C. On single-bench ``osc`` runs at all six cases the drift check passes at every corner, with least margins of +218.6 mV at tt, +41.7 mV at ss and +56.3 mV at ff. The ``osc`` rows hold (ss 565.5 to 1088.0 MHz with 21.5 % least overlap, ff 660.6 to 1530.1 MHz, the bottom of ff, 125 C at 723 MHz). The ``loop`` bench at ss locks in band 6 at 1.028 V, with the logic's own ``locked`` high, +0.8 and +1.3 ps at the end of the settling run, +4.1 and +4.5 ps static, 1.46 % model error and 3.55 mW. The repaired cell alone, with the old pair and 42 units, still missed at ss by up to 71.5 mV.

Offset current drift after ``settle``
   After ``settle`` fell the offset current stepped by -0.5 to -2.2 % and then drifted by about -0.4 uA/us for several microseconds, which vctrl followed at 3.6 to 5.1 mV/us at the end of the ``loop`` settling run. Neither first suspect was the main cause: across the fall ``scgate`` moved 40 uV and the switches left -0.26 mV on ``filtered`` at ss, -40 C, a tenth of the step. The switched-capacitor reference took its charge from ``scnode`` in one burst a cycle, so ``scdiode`` carried 25 to 34 mV of 62.5 MHz ripple with the bypass closed and 130 mV open. The bypass froze ``filtered`` at a sample of that ripple (2.96 mV above its mean at ss, -40 C), and with the bypass open the mean of ``scdiode`` sat 3 to 5 mV higher, towards which ``filtered`` relaxed with about 6.5 us. When hot, ``xfoff`` also leaked 1.3 nA (ss, 125 C) to 23 nA (ff, 125 C) into the filter, about 1 mV across its ladder. The units are now split into two branches charged on opposite phases, ``scnode`` has four times the capacitance, the bypass runs through a 2 kOhm resistor with half-size dummies switched on after both switches are off, and ``xfoff`` is 0.42/1. The step is now under 0.1 % and the slope from 0.5 us after the fall at most 0.034 uA/us at tt, at ss and ff at both temperature ends (bias decks, nominal), and the ``loop`` settling run at ss ends with vctrl moving 1.40 mV/us against 5.1. A 2 pF MIM on ``scdiode`` removed the drift but left the offset current 0.7 % short after the 64-cycle wait, a PMOS-only bypass lacked gate drive at ss, -40 C (``scdiode`` at 0.81 V), slow switch edges rectified the ripple for 1.5 us, dummies alone left the sampled ripple, and a 3 kOhm bypass left 0.30 % of movement over the last eight cycles at ss, 125 C. With the ripple gone the reference charged to ``vlo`` rather than a dipped ``scnode``, so 43 units gave 2 to 3 % more current and the band frequencies 1.7 % more, and the unit count was cut to keep the level.

Divider count read 13 for 14
   The ``osc`` bench counted ``clk_p`` rises between ``fb_clk`` rises. Where the divider delay put an ``fb_clk`` edge on a ``clk_p`` edge, a few picoseconds of timing decided on which side that edge was counted, so a trial ring at ff, -40 C read 13 and 15 in turn where 14 were run. Each ``fb_clk`` period is now counted between its two edges moved to midway between clock edges, by the mean phase of the ``fb_clk`` edges around it, so both ends fall on the same side and a real miscount still shows.

Stepped osc bench read high after large steps
   The V-to-I settles over a few ns with a slow tail, so a step from 1.2 to 0.5 V at a band change left the first reading up to 15 % high. The schedule now turns round at each band change, never jumps across the window, and waits 5 ns before measuring.

V-to-I bleed and its zero point
   At ss, -40 C the V-to-I input (``xmv``, nfet_01v8_lvt 64/0.5 um) carried 4.3 uA at the window bottom (0.533 V), so its 1/gm added to the degeneration and the gain of band 7 from the window bottom to vmid - 0.15 V was 221 against 336 MHz/V at vmid (``osc`` bench, ss, -40 C, revision 122b768). A bleed sink (``xbs``) now draws a standing current through ``xmv`` from its source node, and an identical device (``xbr``) takes the same current off ``ioff``, so the ring current at vmid moves by less than 1 %. Both copy a diode (``xbd``) fed by a small PMOS on ``vp``, so the bleed is a fixed fraction of the ring reference and is off with ``enable`` low. The current limit is unchanged, because ``xlim`` still limits only the current in the degeneration resistor. The same bench segment is now 313 against 341 MHz/V (revision 9de34d5).
   V0 is quoted here as the intercept of the tangent to the input device current at 0.85 V, from a DC sweep of the V-to-I and ring with an ideal offset current set to the ``osc`` bench's measured value (schematic, signoff's header and ``.spiceinit``). That definition gives 0.52 V at ss, -40 C for revision 122b768. With the kept bleed of about 5 uA it is 0.49 V there, not the 0.4 V that the architecture sets. The input cannot carry the current that a zero at 0.4 V implies: with the slope of 90 uA/V at vmid such a line needs 12 uA at 0.533 V, while the device gives 10 uA at a gate-source voltage of 0.53 V even with its source at ground, and the bleed sink needs some of that voltage to stay saturated. Shorter channels do not help, because the low-threshold device has a reverse short-channel effect (64/0.15 um carries 1.5 uA at 0.53 V against 10 uA at 64/0.5 um).

Bleed too large at ss, -40 C
   A 16 uA bleed through low-density sinks (W = 32, L = 4 um) reached V0 = 0.38 V at ss, -40 C, but there the input's source sits between 20 and 120 mV from the window bottom up to 0.7 V, so the sink is in triode and its conductance adds to that of the degeneration resistor. The current slope rose to 126 against 92 uA/V at vmid, band 7's gain at 0.6 V was 526 against 332 MHz/V, and the chord between vmid - 0.25 V and vmid + 0.25 V read 12 % above the gain at vmid. An 8 uA bleed gave V0 = 0.45 V with 397 against 336 MHz/V at 0.6 V (both with the ring before the wire loads). The bleed was reduced to about 5 uA, which puts the chord 1.1 % above the gain at 0.85 V at ss, -40 C and 2.9 % above it at ss, 125 C, against 4.7 % below and 0.5 % below before (band 7, hand decks as above). With a linear V-to-I the ring's own curvature remains, because the frequency follows the current less than proportionally at ss, and the gain rises towards the window bottom at 125 C (220 against 190 MHz/V at 0.6 V). The earlier sag of the V-to-I had partly cancelled it there.

Wider V-to-I input not taken
   An input four times wider (256/0.5 um) with an 11 uA bleed gave V0 = 0.41 V and a flat current slope down to 0.6 V at ss, -40 C, but it loads ``vctrl`` with about 270 fF instead of 74 fF at 0.85 V (AC run of the V-to-I and ring at ss, -40 C), a large share of C3, so it was left for a joint change with the filter.

Floorplan wire loads on the ring nodes
   A drawn three-stage ring puts 10 to 25 fF on each stage node. The estimate used here is about 90 um of route on each node at about 0.2 fF/um (the output strap, the straps over the eleven bank and fixed MIM units, the route to the next stage, and the feedback route or the divider or buffer tap), so ``cw_o1`` to ``cw_o3`` are 18 fF instead of 4 fF. C0 gave up the same 14 fF at nominal: it is now three 2.0 um units and one 1.35 um trim unit instead of five 2.0 um units. The MIM capacitance moves with the capacitor corner while the wire load does not, so the swap raises band 7 by about 2.6 % at ss, 125 C and lowers it by about 4 % at ff, -40 C (hand decks with the old V-to-I and the new ring), both towards the middle of the range. When the ring is drawn, the extracted loads replace ``cw_o1`` to ``cw_o3`` and the fixed units are trimmed back from the measured frequencies.

Duty-cycle corrector
--------------------

One-sided trim range
   With 60 % input the first version left 1.5 % error with the trim voltage still climbing. The PMOS diode loads and a reference at two thirds of vdd pushed the trim pair into triode. Wider and shorter diodes, a reference at 5/9 of vdd and half the degeneration give about +-40 % of range. The higher floor currents of the rail fix below narrow it to +15.9 and -23.2 % of duty at ff, -40 C (nominal open-loop trim sweep).

Zero correction off centre by 67 mV
   The sharpening inverter's threshold sat below mid-supply, so the two ramps reached it unevenly. Its PMOS is now three times its NMOS.

Slow, then underdamped, correction loop
   A 160 ns sense filter with 2.1 pF took 1.3 us to settle. Halving the capacitor made ss ring, because the gain in duty per volt there is about 2.7 times that at ff. A 40 ns sense filter and 0.75 pF settle in about 0.6 us at ss.

ref_n 30 ps early
   The inverter path of the phase split was faster than the pass-gate path. A slower first split inverter leaves 5 to 6 ps at every corner.

Skew between ref_p and ref_n over the corners
   The ``ref_p`` path of the phase split uses a pass gate where the ``ref_n`` path uses an inverter, and their delay difference moves by 12 to 15 ps over the corners, which the duty sense at ``ref_p`` and ``ref_n`` cannot see. A shorter first inverter in the ``ref_n`` path and stronger edge-alignment keepers moved the skew from +0.5 to +9.8 ps to -8.3 to +6.6 ps over tt, ss and ff at both temperature ends, on a bench of the corrector into one detector input, but did not narrow it. That is inside the 20 ps that the architecture budgets for driver skew after the sense point, so the split was kept. A phase split whose two paths have the same stages would narrow the spread further. The ``dcc`` row passes at every corner (worst 0.53 % at ss).

Edges lost with the trim at a rail at ss, -40 C
   The loop bench's settle deck starts from the operating point, where the reference sits at a DC level and the integrator puts the trim at 0 V. At ss, -40 C the corrector then held ``ref_p`` high and ``ref_n`` low from 0.1 to 0.9 us, because the only pull-up left was the 5 uA floor, which charged the MIM ramp at about 75 mV/ns and did not reach the sharpening inverter within half a period. The MIM corner stacks on the floor current's own spread there. The same state follows a long reference outage in the chip. The ramp load is now a pfet gate over its own well at vss, which stays in accumulation over the whole swing and carries no MIM corner, and the floors are 7.3 uA. With the trim forced to either rail an edge now passes in every cycle at tt, at ss and ff at both temperature ends, the floor edge at ss, -40 C takes 7.2 to 7.5 ns, and the duty error is back under 1 % within 80 cycles (ss, -40 C from 0 V, nominal hand runs of the settle deck). ``benches/dcc_powerup.sp`` now also stops the reference low and then high until the trim reaches a rail, and checks one ``ref_p`` and one ``ref_n`` edge in each of the first ten cycles after each restart (``restart_low_ok``, ``restart_high_ok``, 1 at tt, ss and ss, -40 C, 0 with the old cell at ss, -40 C). The settle deck of the ``loop`` and ``model`` benches starts the trim at 5/9 of vdd, where the split integrating capacitor leaves it after the supply ramp.

Skew from an inversion-mode ramp load
   A first MOS ramp load, an nfet gate to vss beside a pfet gate to vdd, passed edges at every trim but moved the ``ref_n`` to ``ref_p`` skew from -8.1 to +28.0 ps at ss, 125 C and from +3.5 to +10.7 ps at tt, against +4.4 ps with the MIM load and the same floors. The pfet gate over a well at vss gives -6.9 ps at ss, 125 C and +1.7 ps at tt.

Higher floors slow the fast edge
   A higher floor lets the ramp swing further towards the rail during its slow phase, so the fast edge also slows (1.03 to 1.31 ns at ff, -40 C) and the trim range shrinks from both ends. 7.3 uA is the compromise between the floor edge at ss, -40 C and the range at ff, -40 C. With duty 0.4 at ff one of the eight mismatch samples ends with its trim at the rail, with 0.24 % duty error (``dcc_trim_margin`` in ``signoff/pending``).

Floor reference that followed the supply
   The floors came from (vdd - Vgs)/R and rose 1.5 times from ss to ff at -40 C, so the range at ff, -40 C and the floor edge at ss, -40 C could not both be met. The floors, the trim tail and the integrator now take their bias from a reference that holds the Vgs of one nfet across a res_high_po resistor (``xfr1``, ``xfr2``, ``xfrr``), which carries about 4.7 uA at ss, -40 C, 5.1 uA at tt and 6.1 uA at ff, -40 C, so only the resistor corner remains (1.3 times from ss to ff). It needs no enable and starts from a zero operating point through a weak pull-up that pulls the mirror gate down until ``fref_a`` rises. The first start-up device (W/L = 0.42/1) held the mirror gate below ``fref_a`` and latched the loop with no current in ``xfr2``, and a long one (0.42/8) fixed it. With pfet_01v8 mirrors the reference latched the same way at ss, -40 C, because Vsg of about 1.1 V and Vgs of 0.75 V leave ``xfr2`` no drain voltage at 1.71 V, so the mirror uses pfet_01v8_lvt.

Range limited by the fast edge and by steering
   With the floors fixed, the fast edge still took 1.3 to 1.8 ns at the rails with four tail units, which set the range as much as the floor did. Eight tail units speed it up, but with 9 um degeneration resistors the pair no longer steered the whole tail with ``vtrim`` at vdd, and the range towards low duty fell to -9.7 % at ff, -40 C. The degeneration is now halved. A 1.7 times ``stage_n`` mirror balanced zero trim but its drain charge sped the n floor edge at -40 C by charge sharing and cut the low-duty range to -14.9 % at ff, -40 C, where the ``dcc`` run at ff had one sample of eight at 1.15 % with 60 % in. The mirror is now 1.3 times and the n floor 0.8/1.

Open-loop range after the repair
   Nominal hand runs with ``vtrim`` forced to 0, 5/9 of vdd and vdd and 50 % in, on the schematic with the signoff ``.spiceinit``:

   .. list-table::
      :header-rows: 1

      * - Corner
        - Duty at vtrim = 0
        - Duty at zero trim
        - Duty at vtrim = vdd
        - Slowest floor edge, source to output
      * - tt, 27 C
        - 71.6 %
        - 50.1 %
        - 31.9 %
        - 4.5 ns
      * - ss, 1.71 V, -40 C
        - 77.2 %
        - 47.8 %
        - 29.7 %
        - 6.2 ns
      * - ss, 1.71 V, 125 C
        - 74.3 %
        - 50.7 %
        - 25.9 %
        - 5.1 ns
      * - ff, 1.89 V, -40 C
        - 68.3 %
        - 48.6 %
        - 31.7 %
        - 4.0 ns
      * - ff, 1.89 V, 125 C
        - 68.7 %
        - 49.8 %
        - 20.0 %
        - 5.5 ns

   The tt, ss, 125 C and ff, 125 C rows are from the cell with the 1.5 times ``stage_n`` mirror, the two -40 C rows from the final cell. The zero-trim offset is within 2.2 % against 2.6 % before. The range is at least +18.3 and -18.3 % at ff, -40 C, against +15.9 % before. The ``dcc`` run at ff with eight mismatch samples gave at most 0.36 % duty error (60 % in, sample 5) and 0.10 % with 40 % in (signoff sim at ff on revision 9dd10bc, schematic). The mismatch spread of the range itself was not measured. The power-up deck at ss, -40 C brought the trim to 0.004 and 1.61 V in the stops and passed every edge after each restart with 40, 50 and 60 % in (all six ``restart_*_ok`` figures 1, signoff sim at ss, -40 C on revision 9dd10bc, schematic). Its three corrector copies cost 415 s of one core there.

Power-up deck out of date
   The power-up deck still used the bias cell's ports from before the pump and hold changes, so ngspice stopped on too few parameters. It now gives the bias its current ports, held off.

Divider
-------

Feedback skew and slow edges
   ``fb_p`` and ``fb_n`` were driven through pass gates of different sizes, with the reset clear on ``fb_p`` and the ``fb_clk`` inverter on ``fb_n``, so ``fb_n`` rose 10 to 23 ps early of half a period and both edges took 100 to 190 ps. Both outputs now come from equal slave nodes through equal output inverters, and every extra load has a matching dummy on the other side. The skew is within 3.4 ps at every corner and the edges take 72 to 105 ps.

High phase short at 1.6 GHz
   With minimum slave gates a slave node rose later than it fell, because the gate's PMOS turns on one inverter after ``y0``, and ``fb_p``'s high phase at 1.6 GHz came out 31 ps long at ss, 125 C against the bench's 6 ps limit. A 2.52 um PMOS in the slave gates brings it to 1.9 ps.

Ratios 12 and 14 miscounted at ss and -40 C
   In the select flop the first stage must pull ``n1`` up during the 205 ps low phase of the counter clock. For ratio 16 the ``sel_a`` device is on and doubles the drive of the first series pair, for ratio 14 only the ``y2`` device drives it, and for ratio 12 the path through ``ratio0`` and ``ratio1`` had four devices in series. At ss and -40 C ratio 14 counted 8 for 7 from 2.0 GHz and ratio 12 failed at 2.2 GHz, while ratio 16 held to 2.6 GHz. A static decode now gives ``sel_b`` (``ratio0`` or ``ratio1``), so every pull-up path has three devices, the pull-up devices are 2.5 um wide, and the ``y3b`` inverter drives twice the width. Every ratio now counts exactly to 2.6 GHz at ss and -40 C.

Feedback counted at half rate
   The logic counted ``fb_clk``. The counter output ``y0`` now leaves through a minimum inverter and a stage inverter as ``fb_fast``. The tap is on ``y0``, which clocks both slave gates alike, so ``fb_p`` and ``fb_n`` keep equal loads.

Divider bench read only part of the cycle
   The sweep timed three ``fb_fast`` periods and one ``fb_p`` high phase against the input period, so a miscount in another half period of ``fb_p``, or on ``fb_n`` alone, would have passed. Each step of the sweep is now written out, and ``benches/divider_figures.py`` counts the input rising edges in every ``fb_p`` and ``fb_n`` period and half period and every ``fb_fast`` period over three whole ``fb_p`` periods after the first ``fb_p`` edge. The edges of each kind are first moved by their mean phase to midway between input edges, so an edge that lands on an input edge is not counted on either side at random. A step with too few edges fails the bench. With the full count, ratios 12 and 14 count exactly at 2.2 GHz at ss, -40 C and 1.71 V, and every ratio counts exactly at 0.5, 1.6, 2.2 and 2.6 GHz at tt, 27 C, at ss, 1.71 V at -40 and 125 C and at ff, 1.89 V at -40 and 125 C (``divider`` bench, schematic, on revision a0386df at ss, -40 C and ff, -40 C, and for the other cases the deck of 0d7bbce with its step files counted by a0386df). The select flop is unchanged.

Half periods read one cycle out
   The first count took each edge kind's mean phase from the complex angle, which lies in -0.5 to 0.5 of a cycle, so a kind whose edges sat past mid-cycle was moved a whole cycle further than the kind it was paired with. At 2.7 GHz at ss, -40 C ``fb_n`` falls 0.22 cycles before ``fb_p`` rises and rises 0.23 cycles after it falls, and its half periods read 8 and 6 where the edges showed 7.3 and 6.7 cycles. The phase is now kept in 0 to 1 before the shift.

Ratio 14 is the first to fail above the swept range
   At ss, -40 C and 1.71 V ratio 14 still counts 14 at 2.7 GHz but counts 16 in every period at 2.8 GHz, while ratio 12 counts exactly there (hand decks of the divider with its ``pfd`` and logic loads, run with the ``.spiceinit`` of a ``signoff sim`` run folder). The counter then behaves as if the select flop missed its ``y2`` term, which was not probed further. 2.8 GHz is 1.5 times the fastest band (near 1.85 GHz at ff, -40 C on the schematic, 1611 MHz on the drawn ring), so the flop was not resized.

Control logic
-------------

Cold start at ff ended in cal_fail
   The logic raised ``cal_fail`` when the end band's count lay outside limits derived from a 9 % band span. At ff, -40 C band 0 counts 76 of 64 at vmid but reaches 750 MHz at 0.67 V, so the ratio-12 cold start of the model failed. The fixed limits are gone. An end band beyond the target is acquired, and ``cal_fail`` comes only from a monitor report lasting 64 consecutive reference cycles or from the acquisition allowance running out. The model then locks at ff in 6.59 us.

Monitor reports during a good acquisition
   The loop overshoots while it acquires, and acquisitions that lock showed monitor reports of up to 21 reference cycles, so failing an end band on any report would refuse bands that can lock. The report must last 64 cycles.

False reference-lost flag during the bias wait
   After the feedback domain left reset, its synchroniser needed three ``fb_clk`` edges to pass the first Gray-code change of the reference counter, so the silence count reached four and flagged a lost reference at ratio 12. The watchdog now arms on the first change it sees and is held clear while the divider is held.

Endless acquisition restarts
   After a relock in a band far from vmid, a wrong phase in the first four exact windows restarted acquisition, and each restart returned vctrl to vmid and repeated the same transient. Lock now needs four consecutive windows that are exact, inside the monitor window and in phase, and acquisition restarts only after eight exact windows with the phase wrong.

Half-cycle false lock after the divider restart
   ``hold`` was released on a falling ``ref_clk`` edge after the divider's first edge. In the behavioural loop through ``d_cosim`` at ratios 12 and 14 the first ``fb_n`` edge came 0.8 ns before the release, so cell B saw a lone ``ref_n`` edge, pumped up for 12 ns, and the loop settled with ``fb_p`` on ``ref_n``. The logic bench showed the same with early feedback. ``hold`` and ``div_rst`` now fall together on a rising ``ref_clk`` edge, so both cells start on a reference edge.

Ratio write during the bias wait
   A ratio write restarted the sequencer and cut the 64-cycle wait to 8 cycles. During the wait a ratio write now only sets the ratio.

First register write after reset lost
   The write landed on the edge that releases the reset synchroniser. The register port is specified as live from the third rising ``ref_clk`` edge after ``rst_n`` rises.

Gain calibration in the control logic
   After the band search ``bazlo_ctrl`` holds vctrl at vmid + 0.25 V (``hold_level`` 01), waits ``HOLD_SETTLE_CYCLES`` (16) reference cycles, counts rising ``fb_fast`` edges over 64 cycles, does the same at vmid - 0.25 V (``hold_level`` 10), and returns to vmid for a further 16 cycles before ``div_rst`` rises. The code is taken by ``bazlo_gain_code`` from the count difference, with ``GAIN_TARGET`` = 68 a localparam of ``bazlo_ctrl``. The search windows count ``fb_fast`` too and are 16 and 32 cycles long. Lock windows still count ``fb_clk``, because in lock ``fb_fast`` rises next to the falling ``ref_clk`` edge that launches each window, so a count on ``fb_fast`` there would read one high or low at random. The ``fb_fast`` counter has ten bits, because a 64-cycle window at ratio 12 in the top band (about 1.75 GHz) counts about 290. In the logic bench, with the model oscillator fitted to the tt band table, a cold start takes 4 cycles of reset synchroniser, 64 of bias wait, 132 of search, 188 of calibration (172 for the two settles and windows, 16 for the return to vmid), 2 of divider restart and 115 from ``hold`` release to ``locked``, 505 cycles or 8.07 us at every ratio.

Reference loss during the calibration
   A reference that stops freezes every ``ref_clk`` flop, so the hold level would stay 0.25 V away from vmid until the reference came back. ``hold_level`` is forced to 00 by the ``fb_clk`` watchdog as ``hold`` is, and both window counters are cleared while the watchdog reports. A returning reference now goes back through the 64-cycle bias wait with ``settle`` high before anything else, since the offset current's switched-capacitor reference stops with ``ref_clk``. A search or calibration that the loss cut short is run again in full. After a loss during acquisition or lock the band and code are kept, unless a restart or ratio write arrived while the reference was away or during the bias wait that follows, in which case the search and calibration run again.

Logic bench blind to five rules
   The logic bench passed with each of five planted mutants: ``vctrl_low`` ignored while locked, reset released without the synchroniser, a restart ignored in automatic mode, the monitor ignored during acquisition, and the band register reading the searched band in manual mode. The bench had no case that pulled ``vctrl_low`` in lock with exact counts, timed the first output change after ``rst_n``, wrote a restart in automatic mode with the ratio unchanged, held a lock point beyond the monitor threshold, or read the band register in manual mode. Each now has a case, and each mutant is a planted fault that fails the bench. Every wait in the bench is bounded, the bench ends itself with a failure after 60000 reference cycles, and ``benches/logic.py`` compiles a second root module that stops ``vvp`` after 80000 cycles, which fails the bench.

Bench measurement errors met while adding the calibration
   The bench first classified a window as a search or calibration window by ``hold`` at the end of the window. A lock window aborted by a restart ends with ``hold`` already high, so it was listed as a calibration window of 2 cycles. The class is now taken when the window opens. After the reference was dropped during the bias wait the bench counted 68 cycles of ``settle``, because ``settle`` stays high while ``ref_clk`` is stopped and for the two cycles that the logic needs to see the reference back. The bench now measures the length of the last ``settle`` pulse. In the case with Kvco/N of 63 MHz/V the difference read 63 against 64.5 in the model, which gives code 8 rather than 7, because each count is exact to one edge and so the difference is exact to two. The case now accepts either code, and the exact code is checked against the measured difference.

Icarus limits met in the logic bench
   Icarus 13 rejects a hierarchical reference in a parameter override, so the sweep of the gain code forces the input of the instance inside ``bazlo_ctrl`` with the sequencer in reset. Icarus reports the ``force`` as not fully supported, which is harmless here because each force is a constant. The enum method ``name()`` called on an element of an array of enums compiles without error but stops ``vvp`` at once with a compiler error, so the bench copies the element to a variable first.

Benches and the closed loop
---------------------------

Corrector bench off by 1 to 4 % of duty in signoff runs
   The deck steps 1 ns between reference edges, and with the default relative tolerance the corrector's ramp crossing was resolved to a few hundred ps, so the worst sample read 4.5 % against 0.26 % with ``reltol=1e-4``. The deck now sets ``reltol=1e-4`` itself. The loop bench's corrector run does the same.

Divider bench failed on a time step and could not report a failure
   With the default tolerance ngspice stopped with a time step too small at 25 ns, and the bench's failure flag was a vector, which ngspice drops with its plot at the next run, so a failed check still printed ``divide_ok = 1``. The bench sets ``reltol=1e-4`` and keeps the flag in a shell variable.

Closed loop over its CPU budget
   The first transistor loop had about 540 MOSFETs and took 34 minutes of one core for 2.5 us. Each detector was cut from 74 to 36 MOSFETs, the window monitor from 46 to 22 and the divider from 150 to 93, the serializer clock pins on one net are lumped into one load of their summed width, and the loop runs with KLU. The tt loop then took 22 minutes with the 150-MOSFET divider.

Loop started with a corrector out of its operating point
   The first runs started the corrector from a DC point with the reference held low, which railed its integrator. Its first edges came 1.7 ns late and cell B saw a 6 ns error, so the initial step was wrong in sign and size and the model could not follow. The loop bench now runs the corrector alone first, presets its trim and sense nodes to their settled values, and places the reference from the measured source-to-``ref_p`` delay (3.2 ns at tt), which gives an initial error of 0.95 ns.

Oscillator bench too slow
   One transient for each of the 48 band and vctrl points took about 21 minutes at tt, mostly in operating points and start-up. The deck now runs one transient that steps band and vctrl every 11 ns and reads each step back from the recorded sources, in about 3 minutes.

Model comparison off by 19 % of the step
   The behavioural loop first used ideal reference edges with the corrector's mean spacing over the first ten cycles, but the corrector still moves by about 1 % of a period over those cycles after its preset, so the model settled 50 ps high. The model is now driven by the reference edges recorded at both detectors. The filter fit also left out the V-to-I and monitor gates on vctrl (0.31 pF against 0.36 pF with them), and now includes them. The difference fell to 15.7 % of the step at tt.

Monitor trip points by DC sweep
   Under the project's ngspice settings every DC point of a 1300-point sweep began with gmin stepping, so the sweep ran past 90 s, and starting each point afresh would lose the comparators' hysteresis. The ``osc`` bench ramps vctrl at 20 mV/us through the real monitor instead, in 2 to 5 s. Ramps at 50 and 5 mV/us put the low trip point 1.6 mV apart.

Slowest band unreadable at ss and -40 C
   With 11 ns steps band 0 ran at 413 MHz, so only two edges fell in the 6 ns after the settle, too few to show that the ring runs evenly. Steps are now 12.5 ns with the same 5 ns settle, which holds three full-swing edges down to 400 MHz.

Switched-capacitor bias needs about 1 us from a DC start
   The offset current is zero at a DC operating point, so the ring ran near 250 MHz for 400 ns. Settling inside the stepped run would cost about 5 minutes, so the ``osc`` and ``loop`` benches settle the bias and receiver in a 64-cycle run of their own and carry its node voltages into the later runs by ``.ic``. ioff then holds within 0.1 % from the first step.

Loop started 37 ps off in the model
   The model's time origin came from the feedback edge of a separate start run. It now comes from the loop run's own first ``fb_p`` edge, and the first model error matches the transistors' within 0.3 ps.

Threshold runs gave five and six UP edges
   The first cycle starts from the DC operating point and behaved differently with 100 ps and 300 ps input ramps. Only cycles after the first are paired.

Port change reached a running bench
   A bias port change reached a running loop bench through the live ``cells/bazlo.spice`` while signoff had already copied the leaf cells, and ngspice stopped with too many parameters. The bench copies the top level into its run folder when it starts.

Divider delay wrapped a ring period
   The ring-to-``fb_p`` delay is 1.0 to 1.4 ns and grows with the ring period, so reading it in the slowest band still wrapped at tt and ss. It is read modulo the period on every step of the ``osc`` run and fitted as a + b T over the whole range of periods.

Bias time constant not readable from the offset current
   With ``settle`` low the offset current stays near zero for over 1 us, because the gate must first fall by a threshold voltage through the 50 kHz filter. The gate node's own time constant is measured and carried to the gate level at which the current reaches 99 %, read from the settle run.

Settled gate level read through the ripple
   The gate level at which the offset current reaches 99 % was read from the raw settle-run samples, whose switched-capacitor ripple (about 1.6 uA on 126 uA, and 1 mV on the gate) is larger than the 1 % step. At tt the level came out 0.5 mV beyond the end value, and the ``loop`` and ``model`` benches stopped with an error. Gate and current are now averaged over each reference cycle of the settle-high phase, the end value is the last cycle's mean, and the level is the first crossing of 99 % in time order (1.0796 V against 1.0781 V at tt).

Offset current overshoot at ff
   During the settle-high phase the offset current overshoots its end value by about 1 % at ff, so a test for staying within 1 % failed. The 99 % point is the first reference-cycle average within 1 %.

Logic-driven transistor loop lost the bias state
   Under ``bazlo_ctrl`` ``enable`` is low from reset, the bias's off-state switch pulls the filtered gate to vdd, and the preset write 0x3D carried the restart bit, which ended the bias wait after one cycle, so ``settle`` never stayed high and the ring did not start within 0.4 us. Out of reset the logic enters its bias wait on its own, so the settling run writes 0x35 (enable, ratio 16, manual band, relock). The logic itself now holds a restart or ratio write made during the bias wait until the wait ends, because a part preset as the register description says would otherwise release ``hold`` with its offset current near zero.

Offset current still settling in the transistor loop
   In the clean-clone CI run of the previous revision the transistor loop ended with -74 and -79 ps in cells A and B at tt, and -179 and -181 ps at ss, against under 15 ps for the same detector and pump cells on the pump bench. The loop was not settled: vctrl still fell by 9 mV/us at the end of the tt run, which takes about 0.28 uA from C1, the charge that -74 ps leaves each reference period. The settle run that the osc, loop and model benches carry into their decks held ``settle`` high for only 32 of its 64 reference cycles, where the logic holds it for all 64, so the offset current ended at 117 uA at tt and crept on through the 50 kHz gate filter, while the same run with ``settle`` high to its end gives 126 uA. The drift over the last eight cycles of the settle run was too small to show it, because the four-section gate filter starts slowly. The settle run now keeps ``settle`` high throughout. A 1.6 us tt loop run of the same deck with that state carried in ends at +23.5 and +18.3 ps and still closing, with vctrl moving by 4 mV/us. With the same change the ``osc`` bench at ff gives 720 and 733 MHz at the bottom of the window (-40 and 125 C), still inside the 750 MHz row. Putting back the earlier pump buffer, or the earlier corrector and divider, had not removed the offset.

Half-cycle slip of the transistor loop
   From a 1 ns start the ff loop, and on a later revision the tt loop, fell behind by half a reference period within 0.2 us and stayed there. The cause was the detectors' undefined initial state and the start frequency 2 to 5 % off the preset, both described below.

Detectors started in an undefined state
   The transistor loop at tt fell half a reference period out within 0.1 us and held there with the two cells in opposite states, one pumping up from ``ref_p`` to ``fb_p`` and the other down from ``fb_n`` to ``ref_n``, which cancel. The loop deck gave the detectors no initial state, and the operating point left cell B's latch set, so it missed the first ``ref_n`` edge and pumped down for 15 ns. A rerun of the same deck with other saved vectors found a different operating point. Both cells now start cleared (``up_n``, ``dn_n`` and both latch nodes at vdd), as ``hold`` leaves them in the product, and two runs with different vectors then agree. The detector run that measures the reset delay and input thresholds had the same fault: on a trial ring that locked at 0.82 V at tt its operating point left ``dn`` high from the start, so the first UP pulse had no DN rise to pair with and the ``loop`` and ``model`` benches stopped. That deck now starts its detector cleared too, and a rerun of the failing deck pairs every pulse.

Oscillator tables 4 % fast
   The stepped ``osc`` run raised the ring's enable at 1 ns. The offset mirror's drain then fell by about 1 V and pulled its filtered gate 10 mV down through its gate-drain capacitance, so the ring ran on about 7 % more offset current than the settled state and every band read about 4 % fast (1004 against 962 MHz for band 4 at 0.779 V at tt). The loop deck, with enable high from the start, ran 2 to 5 % slow of the preset at every corner, which made the start a frequency step rather than a phase step. The stepped run now keeps enable high from the start, holds the divider in reset for 1 ns and starts the ring with ``o1`` held low at the operating point, and both decks then give 962 MHz. The whole-loop run also trims its preset on its own start run until the ring starts within 0.3 % of N f_ref.

Static phase error read on a moving control voltage
   The settling run ended with +44.0 and +44.8 ps at ss, +22.1 and +19.1 ps at tt and +12.0 and +5.9 ps at ff, against under 15 ps for the same cells on the pump bench. At the end of the run the offset current was still creeping through the bias cell's slow gate filter, and vctrl followed it at 5.1 mV/us (ss), 3.8 mV/us (tt) and 3.6 mV/us (ff). Charging the 36 pF of the filter at that rate takes 0.18 uA at ss, which each cell must supply as 1.46 fC of net UP charge a cycle, and that reads as the fb lag that was seen: 45, 26 and 18 ps predicted against 42, 25 and 18 ps measured. The ``loop`` bench now continues the settling run for 64 cycles with the offset current that the ring sees held at its last value and reads the phase offsets there (``phase_offset_a_ps``, ``phase_offset_b_ps``), which gives -2.4 and -7.1 ps at tt, +1.2 and +2.8 ps at ss and -5.4 and -12.0 ps at ff. The settling run's own figures are printed as ``settling_offset_a_ps`` and ``settling_offset_b_ps`` with the slope of vctrl. The remaining offset is the pumps' charge at zero phase (about -6 to -10 ps with equal edges) and the corrector's skew of ``ref_n`` against ``ref_p``, which splits the two cells by up to 6.6 ps at ff because the loop balances their sum. In the ss settling run the offset current rose to 145.1 uA by the end of the bias wait, stepped down 1.1 uA when ``settle`` fell and then drifted by -0.4 uA/us. The cause and its repair are in the entry on the offset current drift after ``settle``.

Two-run loop bench over its CPU budget
   The two-run ``loop`` bench took 1329 to 1732 s of one core a corner, against 25 minutes. The transistor check ran ten cycles twice, once with the feedback late and once early. It is now one ten-cycle run whose reference source moves 60 ps later after the fifth cycle, which halves it (142 to 170 s against 250 to 423 s) and still shows both signs. The control logic's ``d_cosim`` bridges are XSPICE devices, and with any such device in a circuit ngspice lowers the truncation-error tolerance ``trtol`` from 7 to 1 for the whole circuit, so the settling run took 70500 time points. Keeping ``trtol`` at 7 (``set xtrtol``) cut it by 27 % and changed the ff result by 0.1 ps, but at ss the loop then settled in 1.66 us against 1.09 us and missed the lock criterion within the run, so the settling run keeps the tighter tolerance under which the model was compared. A larger maximum step did not help, because the edges set the step: the transistor check with 50 ps took 255 s against 226 s with 20 ps, run side by side, and a settling run with 250 ps had used more time than the whole 100 ps run when it was stopped. With the check halved and the static run added, the bench took 1388 (tt), 1299 (ss) and 1490 s (ff) in a clean-clone CI run, within its budget but with only 10 s to spare at ff, and 1986 to 2388 s on a machine loaded by another CI run. CI as a whole still takes about an hour (``ci_time`` in ``signoff/pending``).

CI time
   signoff dispatches its runs in the order of the specification's rows, so the three ``loop`` runs, the longest, start only after every ``osc``, ``model`` and ``dcc`` run has been handed out, and then run nearly alone. The ``loop`` and ``model`` benches now run their independent decks side by side: the trip run beside the settle run, the stepped oscillator run as two runs of four bands each with the bias run beside them, the pump, V-to-I, filter and both detector runs together, and after the settling run the model comparison, the static run and the transistor check. Each ngspice process is timed by its own accounting (``wait4``), so runs side by side are counted once, and ``tests/test_spice.py`` checks that with a stand-in simulator. The split oscillator run costs its lead-in and tail twice, and each half starts from the settled bias, which moved the band frequencies at tt by up to 0.35 % (single-bench ``model`` run, band 7) and left the model figures within 0.1 %. It did not shorten CI. The clean-clone CI run of 2a9a2f8 took 64 minutes (unit tests 74 s, spec 2748 s, faults 752 s) against 59 to 62 before. The ``loop`` runs started 22 minutes in and took 25 minutes, and the bench took 1849 to 2130 s of one core, over its 25 minutes, against 1299 to 1490 s on 3b36b16. Most of that is the settling run, 820 s at tt against 470 s. Run from the CI run's own tt deck on an otherwise idle machine (the first two side by side, the third alone), the settling run took 688 s with this revision's cells, 664 s with the bias cell before its repair and 687 s with both the bias and corrector cells of revision 90f7fbc, so neither cell change accounts for the longer run. Single-bench ``loop`` runs at tt of 3b36b16 and of this revision, side by side on one machine, gave 622 and 604 s for the settling run, 128 and 164 s for the settle run and 191 s for the single stepped run against 116 and 123 s for its two halves, so the settling run costs what it did and the 470 s of 3b36b16's CI run was not reproduced. The split stepped run costs about a quarter more CPU than the single one.

Two-run loop bench
   The whole transistor loop takes 38 to 40 minutes of one core a corner, so the ``loop`` bench uses the specification's two runs. These failures were met while building them. The logic's ``fb_clk`` was first taken from ``fb_n``, which made its phase check see ``fb_clk`` high at every ``ref_clk`` edge, so ``logic_locked`` stayed 0; it is the inverse of ``fb_n``, in phase with ``fb_p``. With the behavioural oscillator's frequency proportional to the offset current, the offset current's slow drift after the bias wait (-0.6 % over 1.6 us) was weighed twice and the loop tracked it 57 ps off. A change in offset current is now turned into the control shift that moves the starving gate equally (11.2 mV/uA at tt, from a DC run of the V-to-I), which left +28 ps. Holding the reference low while the ring started the transistor run moved the corrector and shifted ``ref_n`` 260 ps against ``ref_p``, so the settling run ends 1 ns before a source edge and the transistor run continues the same source. The receiver's delay in the loop differs from the block run's (4.27 against 3.74 ns at ss), which placed ``fb`` 450 ps early, so it is measured in the settling run itself. The mean of vctrl over the ten cycles is dominated by the R1 term and can take the wrong sign once the error overshoots, so the correction is judged by the net charge on C1, C2 and C3 read while no pump is active. Counting clock edges between reference edges gave 16 or 17 while the phase was still moving, so each count window is one reference period long and starts midway between clock edges. After the logic's divider restart the feedback lags by 4.5 ns, so the model comparison starts before whichever of the first two edges comes first.

Model comparison off at the start
   The behavioural phase step moved away from the transistor trajectory in the first cycles (1461 against 926 ps at the second comparison at tt), and the model error was 118 to 162 % of the step. The start was a frequency step of 2 to 5 %, from the fast oscillator tables above, which the model and the transistors followed differently. With the tables and the detectors' start fixed, the whole transistor loop (``loop --full``) gives 8.3 % at tt and 17.3 % at ss.

Flaky CPU-time test
   ``tests/test_spice.py::test_runs_side_by_side_count_each_process_once`` compared the CPU time of a stand-in simulator run alone with the same stand-in run beside a longer one, within 50 %. Under a loaded machine the same loop count costs a different CPU time from run to run, so the test failed one clean-clone run in five. The tests no longer time anything: the process accounting (``os.wait4``) is replaced by fixed user and system seconds for each stand-in process, and each figure that ``spice.ngspice`` or ``benches/cpu_time.py`` returns must equal the figures of its own process.

CPU time under load
   CPU time is not a stable measure on a loaded machine. The same 160 ns oscillator deck took 65, 102 and 123 s of CPU in three runs at load averages of 9 to 13 on 8 cores, and the settling run of revision 122b768 took 976 s at tt against 604 to 688 s on an idle machine. Every CPU figure below names its run and load, and only figures from the same run are compared with each other.

Oscillator replay
   The settling run uses the Verilog-A oscillator, so ``model_err_pct`` did not test the transistor V-to-I, ring and divider. They are now driven open loop with the settling run's vctrl and offset current, as 0.5 ns bin means from 30 ns before the divider release to the end of the run, and the divider is released at the instant at which the logic released it. The k-th ``fb_p`` edges after the release are paired, and their time difference is taken from its value at the first edge. A steady frequency offset, which the closed loop takes up in vctrl, is removed as the slope of the difference over the last 0.5 us. The largest remaining difference over the 2 us compared span, in % of the settling run's first phase error, is ``model_err_osc_pct``, and ``model_err_pct`` is the larger detector cell's comparison plus that figure. On the settling run of revision 122b768 at tt the transistor ring ran 0.195 % faster than the Verilog-A one at the settled vctrl, and after that offset the difference peaked at about 0.3 ns 0.1 us after the release, where vctrl overshot to 0.97 V, and fell back to tens of ps. That gives 7.8 % against the 1.6 % of the detector and filter comparison.

Replay cost
   The first replay deck used the osc bench's oscillator lines, with the output buffer driving the serializer's clock pins, and cost about 0.25 s of CPU a ns. The output buffer only loads o2 in this run, so its two input stages stand for it. That costs 40 % less and moves the ring by 0.002 % (tt, 160 ns, band 4). A 40 ps step cut another 20 % but moved the ring by 0.42 % and left 22 ps of error that a steady rate does not remove over a 50 mV excursion, so the replay keeps the stepped run's 20 ps.

Replay edges paired by count
   The first replay paired the k-th ``fb_p`` edge of each divider after the release. The transistor divider gives its first edge 1.2 ns after the release and the Verilog-A one 7.6 ns after it (tt), so each pair was about six ring cycles apart, and the difference moved by six times the change in ring period while vctrl overshot. That read 410 ps and 8.0 % at tt. The transistor divider's count is now interpolated with a cubic at each Verilog-A edge, so both are compared at the same instant, and a steady count rate over the last 0.5 us is removed before the count is turned into time. The same run's replay then gives 82 ps and 1.6 %, a dip of -81 ps 0.2 us after the release while vctrl overshoots to 1.01 V and +60 ps at the end while it creeps up by 10 mV. The offset of the transistor ring over the Verilog-A one was 0.41 % at the settled vctrl. Linear interpolation of the count was first tried and left up to 47 ps of error where the frequency swings by 5 % in 0.1 us.

Loop bench CPU
   The settling run cannot be shortened much. The logic releases the divider 67 reference cycles after its first register write, and the compared span needs 125 more, so the run holds 195 cycles against 196, and the bench now fails if the logic releases later than that. The oscillator steps run as one run instead of two side by side, which repeated the lead-in and tail (307 s against 333 s at tt, loaded). Stepping only the lock band and its neighbours after a vmid run of every band would cover 395 ns of stepped run against 554 ns, but the model's band table then has holes, which the band fit does not take yet. With the replay added the bench took 2438 s of CPU at tt on a machine at load 9 to 19 (replay 357 s, settling run 955 s, static run 283 s, stepped run 307 s), against 2029 s for revision 122b768 in the same conditions, so it stays over its 25 minutes.

Shorter bias wait in the settling run
   The logic's bias wait takes the first 67 of the settling run's 195 reference cycles, so a version of the logic whose wait the bench could cut from 64 cycles to 4 was tried, on the belief that the bias state came in settled. It does not: the settling deck presets only ``cp``, ``vctrl`` and the corrector's trim and sense nodes, and the bias starts from its operating point, so the 64-cycle wait is what settles the offset current. With 4 cycles the single-bench ``loop`` run at tt released the divider at 161 ns, vctrl ran to 1.73 V and neither the settling run nor the static run locked (phase offsets +834 and +616 ps). The wait is also cheap: that run's settling run took 660 s of one core against 746 s for the whole run at tt with GAIN_TARGET 52 (both single-bench runs on an otherwise idle machine), so the bias wait is about a tenth of the run's CPU and the locked part the rest. The product logic keeps its fixed 64-cycle wait, and the change was not taken. The same idle tt run of the whole ``loop`` bench took 1632 s of one core, against 4661 to 5353 s a corner in the clean-clone CI run of a35a133, where every other bench ran beside it: under CI's load the same bench costs about three times the CPU time that it costs alone (not separated further).

Gain code in the loop decks
   The settling, static and check decks now take their blocks and pins from the top level, so the pump code, hold level and ``fb_fast`` pins reach them without a change to the bench. The logic is written the code that it would pick for the lock band, from the model's counts at the two hold levels, in manual mode, and the bench fails if the logic's ratio, band or gain pins differ from what the behavioural oscillator and the model run at. The check, static and whole-loop decks hold ``g0`` to ``g4`` at that code and ``hl0``, ``hl1`` low.

Simulations beyond the cores
   Under ``signoff run -j 5`` every command bench ran its independent decks side by side with no bound, so the three ``loop`` runs beside two other runs could start more ngspice processes than the machine has cores, and each then cost more CPU than alone. A command bench now runs one deck at a time on the signoff slot that it runs in, and a further deck at the same moment first takes a token from a pool of the remaining cores. The pool is a folder of token files locked with ``flock`` (``BAZLO_POOL``, an absolute path, so that the fault copies of the project share it, and ``BAZLO_POOL_TOKENS``), and the Makefile exports it to every target that runs signoff. A token is held only while its ngspice process runs, so tasks that wait for nested tasks hold none and cannot deadlock. Without the variables a bench runs its decks one after another. A probe command bench showed that both ``signoff sim`` and ``signoff run`` pass the variables through, in a fault copy too. ``make test`` samples the ngspice processes below it over the whole run and fails when the most at once exceeds the cores. A single-bench ``osc`` run at tt with one slot and one token (``make osc JOBS=1 TOKENS=1`` under ``benches/process_count.py``, revision 36badc5) had at most 2 ngspice processes at once in 2739 samples and took 364 and 326 s of one core at -40 and 125 C.

Static run in every CI run
   The static run held the settling run's end state for 40 further cycles with the offset current held (about 280 s of one core a corner) and gates no row. The ``loop`` bench now adds it only under ``make static`` (``LOOP_STATIC=1``), and the datasheet's static phase errors name the run that made them.

Detector figures from code 31 on ideal edges
   The ``loop`` and ``model`` benches took the reset delay, the charge slope and the input thresholds from four runs of cell A alone at code 31, fed by ideal 100 and 300 ps ramps at a 5 ps step, about 50 s of one core each on an idle machine. The loop locks at codes 7 to 26, where the pump bench reads 1.18 to 1.67 times the current, so the model's one charge gain came from the wrong code. Both benches now run both cells once at the code that the logic picks for the lock band (the nearest count difference at the band's two hold levels, by the arithmetic of ``bazlo_gain_code``), fed by the corrector's own output drivers and the divider's replayed ``fb_p`` and ``fb_n`` edges, with ngspice's own steps and ``trtol=1``, as the spur bench does (``benches/detector_pair.py``). The run holds a cycle from the operating point, cycles at zero lag and 20 ps late and early, and for the ``loop`` bench a zero-lag cycle with every edge three times slower. The charge gain is the mean slope of both cells over the current at that code, and each input's switching level is where its output delays under the fast and the slow edge agree, read on the measured input waveform. The ``loop`` bench fails if the code that the logic is given differs from the detector's. At tt the pair run took 27 s of one core and read a switching level of 1.130 V, where the four old runs, 118 s each side by side on the same loaded machine, gave 1.189 V with ideal ramps (hand runs on the ``model`` bench's tt decks of c746883 with signoff's ``.spiceinit``). The first version summed each cycle's charge between interpolated window ends, and at ff, code 10, read a slope of 2.85 times the current, which stopped the ``model`` bench. The spur bench's whole-step sum (spur bench runs that stopped under mismatch) gives 1.28 on the same deck, and the ``model`` bench at ff then gave 1.71 to 2.50 MHz with at least 48.1 deg and lock within 8.43 us, against 1.63 to 2.37 MHz and 47.4 deg with the code-31 gain (``make model CORNER=ff`` on 9eb2548, charge gain 1.31).

Stepped oscillator run of the loop bench
   The ``loop`` bench stepped every band through the window, though the loop runs in one. It now runs every band at vmid, keeps the band nearest the target as the search does, and steps only that band and its neighbours. The band fit gives a band stepped at vmid alone the shape of the nearest stepped band, scaled to its own frequency, because the bank moves the frequency by a factor that hardly depends on the current. At tt the two runs took 70 and 104 s of one core against 307 to 328 s for the ``model`` bench's run of every band on the same machine (single-bench runs on c746883 and 9eb2548).

Pump reference fault reran the model at three corners
   ``pump_reference_resistor`` was aimed at ``bandwidth_min``, so the fault phase reran the ``model`` bench at tt, ss and ff one after another in one slot, 555 to 848 s each. It is now caught by an own check of the top-code pump current at tt (``make pump-check``, ``benches/pump_check.py``): 60.2 and 60.6 uA against 60 uA +-20 %, where the fault gives about half. The check takes 19 s (``signoff run --only faults`` on a configuration holding that fault alone). The noise-path fault that is still to be built is the circuit fault that must move a row of the model.

CI time on 8 and on 2 cores (open)
   A clean-clone run of ``.ci/run`` on dfad066, with the slot pool, the short detector run, the stepped run at the lock band, the static run and the pump fault out of the way and the flow on one thread, took 4091 s on 8 cores and stopped in its spec phase on a rounding fault of the spur bench (a run that reached its printed stop failed its own stop check; mended in 3b41eec). Its benches took 20668 s of one core: ``loop`` 12021, ``dcc`` 2612, ``osc`` 2103, ``model`` 1838, ``spur`` 1582, ``flow`` 288, ``logic`` 94 with its nine fault reruns, unit tests 129. The fault phase took 31 s against 792 s, and at most 8 ngspice processes ran at once in 16083 samples. The unchanged benches took 1.6 (``dcc``) to 2.6 times (``osc``, ``logic``) the CPU that the clean-clone run of a3baca5 reported for them, so this machine is that much slower and the figures of the two runs do not compare directly. Of the ``loop`` bench's 3645 to 4483 s a corner, the settling run alone took 2350 to 2670 s. Its 75690 time points (tt) lie evenly over the run, about 24000 a microsecond, so the logic's 64-cycle bias wait, with the pumps idle, costs a third of it and not the tenth once estimated (loop bench CPU). The run's length is set by that wait and by the 2 us that the model is compared over, and its step by the transistor core under the ``trtol`` of 1 that the XSPICE bridges impose, so the ``loop`` bench cannot fall under about 3000 s a corner on this machine without a different settling run, and ``make test`` stays above 9000 s of one core and 45 minutes on 8 cores. The loop benches' settling runs hold one core each for about 45 minutes, the other benches fill the remaining cores, and the run ends on the ``loop`` bench at ff, whose transistor check follows its settling run (ring trim, first edge and the ten-cycle run, 755 s one after another). JOBS stays at 5 of 8: more slots would finish the other benches earlier, but they are not on the longest path, and fewer tokens would slow the ``loop`` benches' block and replay phases.

Behavioural model
-----------------

Initial value of ``idt()`` lost in OpenVAF
   OpenVAF uses an integrator's initial value at DC, but the transient restarts it from zero. The oscillator's state (bias level, phase and divider count) is held on ports, and each run starts with ``uic`` and ``.ic``.

Spurious DN pulse at the start
   The feedback bridge took the divider's preset high level as a rising edge at t = 0 and gave an 8 ns DN pulse. The behavioural detectors are held clear for the first 0.5 ns.

Event source dropped its table
   XSPICE's ``d_source`` dropped the whole table when an event came within about 0.1 ns of the start or when two times printed equal after rounding. Events are keyed in femtoseconds and the first comes at 0.5 ns or later.

Logic outputs late by 1 ns
   ``d_cosim`` delays its outputs by 1 ns unless told otherwise. The delay is set to 1 ps.

Repeated time points in the written tables
   ``wrdata`` with few digits wrote equal times, which broke the edge finder. The tables are written with 12 digits and repeated points are dropped.

Second cell read as halving the update delay
   A test of the sampled loop first expected the second detector cell to halve the update delay, as the held-delay model says. The charge packets are impulses, not a sample and hold, so that delay belongs to the approximation. The test now checks that one cell at twice the current gives the same margin.

Drift tests slow on a loaded machine
   The first drift tests took 194 s on a loaded machine, because ``scipy.linalg.expm`` and a batched solve on 5 by 5 matrices cost 20 ms a call while OpenBLAS threads waited for cores. The partial-fraction sum of the packet response needs no matrix work, and the tests take 10 s.

Whole count read as two counts
   A band whose count at a hold level was a whole number (1.0625 GHz at ratio 16 gives 136) was given two counts, because the floating-point product came out a few ulp above 136. The period count is rounded to 1e-9 before the floor and ceiling are taken.

Hold level read too early in a test
   The behavioural hold test first read C1 1.6 mV from its level 50 ns after a 0.5 V step, under six time constants of the 300 ohm switch. It now reads the level after 100 ns, still well inside the logic's 256 ns wait.

Gain target of 68 put ss above 4.5 MHz
   With GAIN_TARGET = 68, chosen before the sliced pump existed, single-bench ``model`` runs of revision fd63b96 at tt, ss and ff gave 2.87 to 3.97 MHz at tt, 3.53 to 4.84 MHz with 46.6 deg at ss and 2.09 to 2.96 MHz at ff, because the new pump gives about 60 uA at the top code at every corner against the 32 uA of the old fixed pump. The target was swept from 40 to 74 over those runs' parameter files and the drift cases of their ``osc`` runs at both temperature ends (model), and 51 keeps every bandwidth nearest 2.5 MHz on a logarithmic scale: 1.65 to 3.80 MHz with at least 47.8 deg. Behavioural cold starts from the same parameter files at 51 lock within 8.42 us at every corner and ratio.

Sliced pumps slowed the loop bench
   In the clean-clone CI run of 9919ee7 the ``loop`` bench took 6461 to 7319 s of one core a corner, against 1849 to 2130 s on revision 2a9a2f8, and the spec phase took 5984 s. The settling run alone took 2920 s at ss and 3130 s at tt, against 955 s before the pump change. Raising the settling run's largest step from 100 to 200 ps cut only 5 % from its first 400 ns (hand runs of the CI's tt deck with signoff's ``.spiceinit``: 298 against 282 s), so the run is limited by the size of the core (sixteen pump slices and eight buffer sink slices where there were two pumps) and not by its step. The block runs at the start of each ``loop`` run took about 25 minutes because every other bench ran beside them. ``make test`` now runs signoff with five slots on eight cores, so the three ``loop`` runs hold three and the rest share two. No CI run has timed that yet.

Loop run past its time limit
   In the clean-clone CI run of 9919ee7 the ``loop`` run at ff took 5983 s of its 100-minute limit, and the landing CI of the next submission failed its spec phase after 6198 s in all, which fits a ``loop`` run past that limit. Hand runs of that CI run's tt settling deck to 1.6 us with signoff's ``.spiceinit`` took 1567, 1540 and 1539 s with a largest step of 0.1, 0.5 and 1 ns, with 47560, 42401 and 42287 time points and about 11000 rejected in each: the transistor core sets a step of about 40 ps on its own, so the largest step is not what to raise. The detector runs held six reference cycles at a 5 ps step; from the second cycle on the charge repeats to 0.01 fC, so they now hold three (the tt decks of the same run, cut to three cycles, gave the same reset delay, charge slope and thresholds within 0.4 %). A 10 ps step was tried and moved the zero-phase charge from 0.125 to 0.110 fC, a 25 ps step to 0.407 fC, so the 5 ps step stays. The static run starts in lock and now holds 40 cycles instead of 64. Together that is about 800 s of one core less a ``loop`` corner, of which about 450 s on its longest path, and 450 s less a ``model`` corner, and the ``pump_reference_resistor`` fault, which reruns ``model`` at three corners, is back in the CI configuration. The clean-clone CI run of a35a133 then took 4339 s in its spec phase against 5984 s, the ``loop`` run at ff 4338 s, and the bench 4661 to 5353 s of one core a corner; the fault phase took 2019 s, most of it the three ``model`` reruns of that fault, which signoff makes one corner after another (``-j 1``), 555, 592 and 848 s, the last while a second CI run shared the machine.

Drawn ring failed DRC
   The first drawing of the ring (``layout/ring.tcl``) matched LVS but failed DRC in four ways. The ties between stage columns stopped short of the rail ties, so their diffusion and local interconnect ended too close to them (difftap.3, li.3); they now run into the rails. The unused gate-contact rows of the smallest devices left metal1 pads under the least area (met1.6); each is widened to 0.4 um. Vias drawn larger than one contact had their cut snapped to Magic's cut grid off centre and lost enclosure on one side (via2.5, via2.4a); every via is now a minimum contact with its extra enclosure painted as metal. Magic's via1 enclosure check does not see the metal1 inside a generated device (via.5a), so each via1 carries its own metal1 in the top cell.

Drawn ring fast with three fixed units
   C0 was three 2 um units and one 1.35 um trim unit (32.2 fF nominal). A unit of another size tracks the MIM corners differently, because the edge term is a larger share of a small unit, so the trim unit could not stay in a bank drawn for matching. Drawn with three units (27.7 fF), the extracted ring ran 4 to 12 % faster than the schematic with its 18 fF floorplan loads (``ring`` bench on the three-unit drawing, band 7 at the window top), which would have raised the lowest band towards its 750 MHz limit. C0 is now four 2 um units (37.0 fF), which brings the extracted ring to 0.93 to 0.99 of that schematic. The extracted wiring is 23.2, 24.5 and 23.5 fF on o1, o2 and o3, against the 18 fF estimate, because the estimate left out the 4 fF of coupling between each stage's input and output. Two units in series would have matched the old C0 within 0.1 fF but leave a node with no DC path.

Fixture blocks listed without a layout
   ``signoff/ring.toml`` first listed the V-to-I and the blocks that load the ring with an empty layout key, and the row then failed because those cells had no layout. The ``ring`` bench now includes their schematics itself, as the ``osc`` bench includes the clock-pin load, so the row judges the drawn ring alone.

Calibrated bandwidth low at the top of a band on the drawn ring
   With the drawn ring the bands run 3 to 6 % slower at tt and ss, so 1000 MHz at tt, -40 C can lie in band 3 near the top of the judged window, where the band bends over (band 3 rises 397 MHz/V in the 150 mV below vmid and 347 MHz/V in the last 141 mV below the window top, ``osc`` run at tt, -40 C). The calibration reads the gain as the chord between the two hold levels about vmid, which is steeper than the band's slope at that lock point, so it picks too little pump current: the drift check gave 1.48 MHz against the 1.5 MHz floor with the code found at -40 C (clean-clone CI run of 05550fd), while every other case lay within 1.60 to 3.74 MHz. GAIN_TARGET 51 was chosen on the ring's schematic. Swept again by hand on the same run's ``osc`` and ``model`` figures (``benches/drift.py --gain-target`` and the model's loop sweep, no new simulation), 52 gives 1.58 to 3.74 MHz in the drift check and keeps the model's sweep at 2.09 to 2.87 (tt), 2.89 to 3.44 (ss) and 1.64 to 2.37 MHz (ff) with at least 47.4 deg, and 54 raises the drift check's top to 4.03 MHz. The RTL now holds 52; the logic bench, the unit tests and single-bench ``model`` runs at tt, ss and ff on the drawn ring were run with it before it was taken. The clean-clone CI run of 6fb12d3 with 52 gave 1.58 to 3.74 MHz in the drift check, 2.09 to 2.87 (tt), 2.89 to 3.44 (ss) and 1.64 to 2.37 MHz (ff) in the ``model`` runs with at least 47.4 deg, and the ``loop`` bench locked at tt, ss and ff.

Block benches on the old bias ports
   At the crossings (``make crossings``, first run on revision f55e25e) the window monitor, hold, pump and corrector power-up benches failed at every case before any analysis: "Too few parameters for subcircuit type bias". Their bias instances still hold the port list from before the fine pump code was added to the bias cell (``g0`` to ``g2``). The pump bench's filter instance lacks ports too. Those three ports are now tied to vdd in the window monitor and hold decks, as the loop bench's block decks do, the pump bench's bias instance gains ``vup`` and ``vdown`` ahead of its own code ports, and its filter takes its hold-level and ladder ports with the hold level at vmid. The window monitor, hold and pump benches then ran through at tt. The unit test that checks the bias line of the block decks covers the loop bench's decks only.

Control logic flow
------------------

Register names matched nothing in the SDC
   Synthesis names each register after its signal with a type suffix (``fast_count[5]$_DFFE_PN0P_``), and OpenSTA's glob matched none of them with escaped brackets, so the first flow stopped in its first timing step. The SDC now finds registers by anchored regular expression and stops on any pattern that matches nothing, so that no exception can drop out silently.

``fb_fast`` counter short after the tree
   The 10-bit window counter of the ``fb_fast`` domain, an increment with saturation and a load, was 0.039 ns short at the slow corner after the timing repair that follows the tree, and 0.166 ns short after the repair at global routing, in the flow's own estimate with its platform RC. Timed on the routed layout with the kit's maximum RC rules it meets 3.158 ns with +0.164 ns and 5 % derate (``flow`` bench). The margin is small: a faster ring would leave this counter short first.

Flow CPU over its budget
   The flow took 1334 s of CPU on two cores (signoff sim on c852976) against the 300 s aimed at. Run again on a3baca5 (signoff sim, ``flow`` bench, routed layout) it took 1280 s for 1569 cells, no violations, +0.164 ns setup and +0.095 ns hold slack. Pin access ran three times, each with three access points a pin: 180 s of CPU in global routing, 259 s in detailed routing, and 214 s again after the antenna repair had inserted two diodes and detailed routing started over. Global routing put most horizontal wiring on met1 (17.6 mm on met1 against 1.4 mm on met3), where it crossed the pins' access vias, so the first pass of detailed routing left 848 violations (436 of them met1 shorts) and took four passes of 80 to 120 s each. Run alone on that global-routed layout with one thread, pin access took 210 s with three access points a pin and 63 s with one. The repair at global routing, 38 s, changed 5 cell sizes and added 2 buffers and did not clear the counter path that it worked on.

   The attempts below are hand runs of ``flow/run_flow.py`` on a3baca5 with a copy of the configuration and one thread; each figure comes from the routed layout. (A) Global routing kept 80 % of met1 free (``FASTROUTE_TCL``, 20 % on the others as before), its repair was skipped (``SKIP_INCREMENTAL_REPAIR``), and detailed routing took the access points of global routing instead of its own (``-no_pin_access``): 1223 s, because detailed routing with three access points a pin took six passes and 901 s from 404 violations. (B) As A with one access point a pin in global routing: 311 s, 1571 cells, no violations, +0.162 ns and +0.097 ns, with passes from 420, 85 and 87 violations. (C) As B with 90 % of met1 kept free and routability-driven placement off: the antenna repair after routing inserted a diode, and detailed routing, run again on the access points of global routing, stopped with the diode pin outside its guide ("Guide is not connected to design", DRT-0218), so the access points of global routing cannot be reused where a diode may follow. (D) As B with one site of padding on each side of every cell in both placements and routability-driven placement off: 274 s, 1581 cells, no violations, +0.182 ns and +0.100 ns, with passes from 334, 36, 29 and 2 violations. (E) As D, but with pin access removed from global routing (``PRE_GLOBAL_ROUTE_TCL``) and run once in detailed routing with one access point a pin, which repeats it after a diode as the stock flow does: 279 s with the same slack, passes from 308, 62 and 29 violations. (F) As E with 20 % kept free on met1: 337 s, passes from 572, 215, 155 and 1 violations.

   Configuration E is taken with one thread (``NUM_CORES = 1``), because with two threads (hand run on be712f8) it took 298 s with the same cells, violations and slack. The signoff sim of the ``flow`` bench on be712f8 took 250 s of CPU, with 1581 cells (15452 um2), no violations, +0.182 ns setup and +0.100 ns hold slack, and detailed routing converged in four passes from 308 violations.

Reference spur bench
--------------------

Detector run of the spur bench far over its time
   Both detector/pump cells with the transistor divider clocked at 1 GHz and a 5 ps maximum step took 339 s of one core for three reference cycles (tt, one mismatch sample), and 80 s with a 20 ps step. The divider switches every nanosecond and holds the step small over the whole period, while the cells need fine steps only near their edges. The divider now runs alone for 2.5 feedback periods, and its ``fb_p`` and ``fb_n`` offsets and rise times are replayed into the detectors, which lets ngspice take its own steps. With the default ``trtol`` of 7 the net charge a cycle then moved by up to 0.46 fC against the 20 ps run, and with ``trtol=1`` by at most 0.06 fC, for 21 s of one core against 57 s. The whole bench takes 56 (tt) to 89 s (ff) of one core a run with two bench runs side by side on a shared machine, over the 40 s aimed at, and about 40 % of it is the detector run.

Feedback lags of the spur bench missed the lock point
   The first detector runs placed the feedback lags from the source edges, and the corrector's output driver delays ``ref_p`` by about 79 ps at tt, so both lags of duty 0.51 lay on one side of the lock point and the interpolation had to reach 65 ps past them, which the bench refuses. The driver's delay is now read in the divider run and taken off the source edges.

Spur bench runs that stopped under mismatch
   In the clean-clone CI run of 292be8b, with eight mismatch samples at each corner, the spur bench stopped with an error on 9 of its 24 runs, while the 15 that ran through gave -59.78 dBc at worst. Before it was taken the bench had been run on two samples a corner only. Sample k is the run with ngspice seed k, so ``signoff sim`` with eight samples repeats the CI runs, and on 2c51bd4 it repeated all nine failures. None of them came from the circuit. In three runs (tt sample 8, ss sample 3 and ff sample 4) the ring's last rise crossed mid-supply 88 to 148 ps before the run ended with the last band's window, but had not reached 80 % of the supply by then, so it was not counted and the gap after the edge before it read as a stopped ring. Those three band decks, rerun by hand with signoff's ``.spiceinit``, a 5 ps step and 2 ns more, kept the ring running to the end, with the last band at 1216.6, 1002.2 and 1435.3 MHz. The other six failures (tt samples 1, 2, 4, 6 and 7 and ff sample 3) came from the charge of cell B in the last detector cycle. While the pumps rest, ngspice takes 0.5 ns trapezoidal steps, and the current in a cell's probe source rings from point to point (by 13.8 uA in tt sample 7). Each whole step carries no charge, but the bench interpolated the end of the charge window between two points, which put about 1.4 fC into that cycle of tt sample 7. Only the last window ended in such a stretch, because in every other one a later pulse cuts the steps short. The detector decks of those six runs, rerun by hand with signoff's ``.spiceinit`` and a 5 ps maximum step (236 to 261 s of one core each), gave a slope of the total charge of 34 to 37 uA at tt and 18 uA at ff between the two lags, so there is no dead zone. Their zero-charge lags were -53 to -102 ps at duty 0.49 and 57 to 106 ps at duty 0.51 (-62 and 96 ps at ff), each between its two lags. Summed over whole steps, the bench's own runs of 2c51bd4 agree with these within 4.2 ps and 0.1 fC.

   The charge of a period is now summed over whole simulator steps, with each end of the window moved to the nearest time point, and the ring runs go on 2 ns past their last window. The first detector run still places two lags 60 ps apart around each duty's expected lock, and where the zero that it gives lies outside them, a second run of two cycles places that duty's lags 30 ps either side of the zero. The judged pair therefore straddles a measured lock, and ``EXTRAPOLATION`` stays 1.0. The first charge window now opens 3 ns into the run whatever the lag, because a second run can hold duty 0.51 alone, whose ``ref_p`` leads the feedback. A first run with the default ``trtol`` would have cost 19 s against 26 s but read one cell's charge 1.25 fC off the 5 ps run (tt sample 7), so both runs keep ``trtol=1``. With these changes all 24 runs ran through and met -35 dBc, the worst at -59.78 dBc (ff sample 1). The table gives ``signoff sim`` of the ``spur`` bench on 224cde4 (the tt runs on the same bench before its tests were added), eight samples at each corner, schematic with the ring extracted, with three bench runs side by side. Two runs needed a second detector run for one duty (tt sample 6 and ff sample 6), which added 15 to 17 s.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Worst spur (sample)
        - Lock lag, duty 0.49
        - Lock lag, duty 0.51
        - abs(dQ)
        - CPU a run
      * - tt
        - -61.55 dBc (3)
        - -101.9 to -48.8 ps
        - 59.0 to 109.2 ps
        - 1.27 to 1.97 fC
        - 57 to 80 s
      * - ss
        - -61.78 dBc (5)
        - -104.3 to -60.6 ps
        - 59.2 to 96.8 ps
        - 2.92 to 5.20 fC
        - 56 to 61 s
      * - ff
        - -59.78 dBc (1)
        - -109.5 to -61.8 ps
        - 52.0 to 98.3 ps
        - 0.55 to 0.97 fC
        - 52 to 76 s

Crossings page that judged one sample
   The first page of ``make crossings`` on 292be8b kept only the first run's value of a figure that no summary line carried, so the corrector was judged on one mismatch sample of sixteen at each case, and it read no figure of a post script, so the divider's counts were missing and the divider was reported as failing at every case. The page now keeps the figure of every run of a case and reads the post scripts' logs too (``tests/test_crossings.py``). Read again with that reader, the same runs gave a worst duty error of 0.85 % (ss transistors with passives low, 125 C) and exact counts at every case.
