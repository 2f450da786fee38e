.subckt divider clk ratio0 ratio1 rst enable fb_p fb_n fb_clk fb_fast vdd vss

* clock input, squares the ring edge
xin ck0 clk vdd vss divider_inv_min
xck1 ck1 ck0 vdd vss divider_inv_stage
xck2 cki ck1 vdd vss divider_inv_clock

* reset release
* the counter leaves reset on a rising clk edge, half a cycle before its own
* falling-edge evaluation, so a late rst or enable edge costs a cycle but never
* gives a partial state.
xenb enb enable vdd vss divider_inv_min
xrel rel ck1 rst enb vdd vss divider_release
xrelb relb rel vdd vss divider_inv_release

* ratio decode
* sel_b is ratio0 or ratio1, so the select flop has one device on that side of each stack.
xsela sel_a ratio1 vdd vss divider_inv_min
xnor0 sel_bn ratio0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor1 sel_bn ratio1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnorp0 nor_mid ratio0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnorp1 sel_bn ratio1 nor_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xselb sel_b sel_bn vdd vss divider_inv_min

* johnson counter, y0 y2 hold q0 q2, y1 y3 hold their inverse
xf0 y0 sel_a y2 sel_b y3b cki relb vdd vss divider_tspc_select
xf1 y1 y0 cki rel vdd vss divider_tspc_high
xf2 y2 y1 cki relb vdd vss divider_tspc_low
xf3 y3 y2 cki rel vdd vss divider_tspc_high
xf3b y3b y3 vdd vss divider_inv_stage

* divide-by-2 master, open while y0 is low
* the master samples fb_clk rather than fb_p, so its charge sharing lands on the
* strong logic driver and not on a detector input.
xtckb tckb y0 vdd vss divider_inv_toggle
xtgm fb_clk m tckb y0 vdd vss divider_gate
xmx mx m vdd vss divider_inv_master
xm2 m2 mx vdd vss divider_inv_master

* slave, both halves alike
* each output leaves through its own inverter from a lightly loaded slave node,
* so fb_p and fb_n see the same gate, driver and load.
xtgp m2 sp y0 tckb vdd vss divider_gate_slave
xtgn mx sn y0 tckb vdd vss divider_gate_slave
xkp sp sn vdd vss divider_inv_weak
xkn sn sp vdd vss divider_inv_weak
xclr sn rel vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ overrides keeper
xclrd sp vss vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches clear
xop fb_p sp vdd vss divider_inv_output
xon fb_n sn vdd vss divider_inv_output

* logic clock
xfc fb_clk fb_n vdd vss divider_inv_logic
xfd fb_dummy fb_p vdd vss divider_inv_logic $ matches fb_clk load

* counter output for the logic
* the tap sits on y0, which clocks both slaves alike, so fb_p and fb_n keep equal loads.
xft fast_b y0 vdd vss divider_inv_min
xfo fb_fast fast_b vdd vss divider_inv_stage

* wire loads
cw_ck0 ck0 vss 0.5f
cw_ck1 ck1 vss 1.5f
cw_cki cki vss 5f
cw_enb enb vss 1f
cw_rel rel vss 3f
cw_relb relb vss 3f
cw_sel_a sel_a vss 1f
cw_sel_bn sel_bn vss 0.5f
cw_nor_mid nor_mid vss 0.1f
cw_sel_b sel_b vss 1f
cw_y0 y0 vss 2f
cw_y1 y1 vss 1f
cw_y2 y2 vss 1.5f
cw_y3 y3 vss 1f
cw_y3b y3b vss 1f
cw_tckb tckb vss 1.5f
cw_m m vss 0.5f
cw_mx mx vss 1f
cw_m2 m2 vss 1f
cw_sp sp vss 0.5f
cw_sn sn vss 0.5f
cw_fb_dummy fb_dummy vss 0.2f
cw_fb_p fb_p vss 10f $ to detector a
cw_fb_n fb_n vss 10f $ to detector b
cw_fb_clk fb_clk vss 20f $ to the control logic
cw_fast_b fast_b vss 0.5f
cw_fb_fast fb_fast vss 20f $ to the control logic
.ends divider

.subckt divider_inv_min y a vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n for mobility
.ends divider_inv_min

.subckt divider_inv_stage y a vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fanout of about three
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice n for mobility
.ends divider_inv_stage

.subckt divider_inv_clock y a vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives four flop clocks
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice n for mobility
.ends divider_inv_clock

.subckt divider_inv_release y a vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives two flops and clear
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice n for mobility
.ends divider_inv_release

.subckt divider_inv_toggle y a vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives three gates
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice n for mobility
.ends divider_inv_toggle

.subckt divider_inv_master y a vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives a slave gate
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice n for mobility
.ends divider_inv_master

.subckt divider_inv_output y a vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ detector input and wire
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice n for mobility
.ends divider_inv_output

.subckt divider_inv_weak y a vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, yields to the slave gate
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, yields to the slave gate
.ends divider_inv_weak

.subckt divider_inv_logic y a vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light load on fb_n
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n for mobility
.ends divider_inv_logic

.subckt divider_gate a y gn gp vdd vss
xn a gn y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xp a gp y vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
.ends divider_gate

.subckt divider_gate_slave a y gn gp vdd vss
xn a gn y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xp a gp y vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ wide, its gate turns on one inverter late
.ends divider_gate_slave

* the clocked node precharges only once rst and enable allow it, and the output
* falls at the next rising clock edge.
.subckt divider_release y clk rst enb vdd vss
xp1 u1 rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series
xp2 u2 enb u1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series
xp3 n2 clk u2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series
xn1 n2 rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds n2 low
xn2 n2 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds n2 low
xp4 y n2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ output pull-up
xn3 y clk e1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ output pull-down
xn4 e1 n2 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ output pull-down
cw_n2 n2 vss 0.3f
cw_u1 u1 vss 0.1f
cw_u2 u2 vss 0.1f
cw_e1 e1 vss 0.1f
.ends divider_release

* reset holds n2 high, so y is pulled low while clk is high. The ring stops with
* o1 low, which leaves the counter clock high.
.subckt divider_tspc_low y d clk rstb vdd vss
xn1 n1 d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ input latch
xp1 u1 d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series
xp2 n1 clk u1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series
xp3 n2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge
xp4 n2 rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset holds n2 high
xn2 n2 n1 e1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series
xn3 e1 clk e2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series
xn4 e2 rstb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series
xp5 y n2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ output pull-up
xn5 y clk e3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output pull-down
xn6 e3 n2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output pull-down
cw_n1 n1 vss 0.3f
cw_n2 n2 vss 0.3f
cw_u1 u1 vss 0.1f
cw_e1 e1 vss 0.1f
cw_e2 e2 vss 0.1f
cw_e3 e3 vss 0.1f
.ends divider_tspc_low

.subckt divider_tspc_high y d clk rst vdd vss
xn1 n1 d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ input latch
xp1 u1 d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series
xp2 n1 clk u1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series
xp3 n2 clk u2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two in series
xp4 u2 rst vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two in series
xn2 n2 n1 e1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series
xn3 e1 clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series
xn4 n2 rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset holds n2 low
xp5 y n2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ output pull-up
xn5 y clk e3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output pull-down
xn6 e3 n2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output pull-down
cw_n1 n1 vss 0.3f
cw_n2 n2 vss 0.3f
cw_u1 u1 vss 0.1f
cw_u2 u2 vss 0.1f
cw_e1 e1 vss 0.1f
cw_e3 e3 vss 0.1f
.ends divider_tspc_high

* input stage latches a*b + c*d
* every pull-up path has three devices. With c0 and c1 in series the ratio-12 path had four,
* and the ratio-14 path, with a off, had half the ratio-16 drive, so n1 missed the low clock
* phase at ss and -40 c.
.subckt divider_tspc_select y a b c d clk rstb vdd vss
xn1a n1 a f1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
xn1b f1 b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
xn1c n1 c f2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
xn1d f2 d vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
xp1a u1 a vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ three in series
xp1b u1 b vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ three in series
xp1c u2 c u1 vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ three in series
xp1d u2 d u1 vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ three in series
xp2 n1 clk u2 vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ three in series
xp3 n2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge
xp4 n2 rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset holds n2 high
xn2 n2 n1 e1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series
xn3 e1 clk e2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series
xn4 e2 rstb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series
xp5 y n2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ output pull-up
xn5 y clk e3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output pull-down
xn6 e3 n2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output pull-down
cw_n1 n1 vss 0.3f
cw_n2 n2 vss 0.3f
cw_u1 u1 vss 0.2f
cw_u2 u2 vss 0.2f
cw_f1 f1 vss 0.1f
cw_f2 f2 vss 0.1f
cw_e1 e1 vss 0.1f
cw_e2 e2 vss 0.1f
cw_e3 e3 vss 0.1f
.ends divider_tspc_select
