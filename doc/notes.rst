Design notes
============

Each entry is a design failure met while the first loop was built, with its cause and the fix that was taken. The figures come from block benches run at the typical corner unless the entry says otherwise.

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

Detectors, pumps and pump buffer
--------------------------------

Pump buffer latched at the rail
   The input was on the diode side of the mirror load, which made the feedback positive, so vbuf sat near 1.77 V. The input gates were swapped.

Buffer error of -23 mV at 1.2 V
   The first-stage PMOS loads dropped too much gate voltage and pushed the input pair into triode at high input. Wider loads (4/0.5 um) and output device (64/0.5 um) bring the error under 2 mV from 0.5 to 1.2 V.

Detector reset pulse of 643 ps
   The delay chain used long inverters. Three minimum inverters and the NOR give 374 ps at tt.

Skew of 17 to 22 ps between complementary detector outputs
   The inverter path lagged the pass-gate path. A longer pass gate and a wider first PMOS bring the skew within 7.3 ps at tt and halve the net charge per cycle with aligned edges.

Pump current of 35.7 and 27.4 uA at 0.5 V
   A bench fault, not a circuit one: the filter's hold switch in the pump bench tied vctrl to a fixed vmid, which then discharged through R3 into the pump node. The bench now makes vmid follow the pump node.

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

Corner spread of the band frequencies (open)
   At ss the top band reaches only about 890 to 950 MHz and at ff the bottom band starts near 1000 MHz, so 750 to 1000 MHz is not covered there. Varying one factor at a time at band 5 and vctrl 0.85 V gave: transistor corner -11 % and +14 %, resistor -6 % and +7 %, MIM capacitor -13 % and +15 %, supply -8 % and +7 %, temperature -3 % and +2 %. The MIM term is large because the kit widens every side of a small MIM, which moves the 1.5 um bank units by +25 % and -21 %. The ring is only lightly starved at 1 GHz, where the frequency grows about as the 0.4 power of the current, so a better current reference alone cannot cancel the device corner.
   A first attempt referenced the offset current to transistor thresholds instead of a fraction of vdd, with three times wider inverters and a longer degeneration resistor. It cut the product of the worst spreads from about 2.34 to about 1.99, against about 1.54 needed for the 2.05 band ratio, and shrank the band ratio itself to 1.81, so it was not taken. It also overcorrected with temperature at ff. Covering the range will need a wider band ratio together with a reference that tracks the ring, and the rows stay on the pending list with their measured figures.

Stepped osc bench read high after large steps
   The V-to-I settles over a few ns with a slow tail, so a step from 1.2 to 0.5 V at a band change left the first reading up to 15 % high. The schedule now turns round at each band change, never jumps across the window, and waits 5 ns before measuring.

Duty-cycle corrector
--------------------

One-sided trim range
   With 60 % input the first version left 1.5 % error with the trim voltage still climbing. The PMOS diode loads and a reference at two thirds of vdd pushed the trim pair into triode. Wider and shorter diodes, a reference at 5/9 of vdd and half the degeneration give about +-40 % of range.

Zero correction off centre by 67 mV
   The sharpening inverter's threshold sat below mid-supply, so the two ramps reached it unevenly. Its PMOS is now three times its NMOS.

Slow, then underdamped, correction loop
   A 160 ns sense filter with 2.1 pF took 1.3 us to settle. Halving the capacitor made ss ring, because the gain in duty per volt there is about 2.7 times that at ff. A 40 ns sense filter and 0.75 pF settle in about 0.6 us at ss.

ref_n 30 ps early
   The inverter path of the phase split was faster than the pass-gate path. A slower first split inverter leaves 5 to 6 ps at every corner.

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
