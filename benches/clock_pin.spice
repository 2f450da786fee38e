* each flop clock pin is represented by the two inverters that switch on the clock pin of
* sky130_fd_sc_hd__dfxtp_1 (its devices X16, X18, X19 and X20), which carry the whole pin capacitance.
* the pins on one net are lumped into devices of their summed width, which keep the junction areas
* and perimeters of that many separate devices.
.subckt clock_pins clk vdd vss pins=1
xn1 clk_b clk vss vss sky130_fd_pr__nfet_01v8 w={0.42*pins} l=0.15 ad={0.1218*pins} as={0.1218*pins} pd={1.42*pins} ps={1.42*pins}
xp1 clk_b clk vdd vdd sky130_fd_pr__pfet_01v8_hvt w={0.64*pins} l=0.15 ad={0.1856*pins} as={0.1856*pins} pd={1.86*pins} ps={1.86*pins}
xn2 clk_d clk_b vss vss sky130_fd_pr__nfet_01v8 w={0.42*pins} l=0.15 ad={0.1218*pins} as={0.1218*pins} pd={1.42*pins} ps={1.42*pins}
xp2 clk_d clk_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w={0.64*pins} l=0.15 ad={0.1856*pins} as={0.1856*pins} pd={1.86*pins} ps={1.86*pins}
cw_internal clk_d vss {2e-15*pins}
.ends clock_pins
