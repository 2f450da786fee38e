.subckt out_buffer in enable clk_p clk_n vdd vss

* input, squares the ring edge
xin x0 in vdd vss out_buffer_inv_input
xx1 x1 x0 vdd vss out_buffer_inv_x2
xenb enb enable vdd vss out_buffer_inv_min

* split, the pass gate matches one inverter delay
xpt x1 p1 vdd vss out_buffer_pass
xni n1 x1 vdd vss out_buffer_inv_split
xw1 n1 p1 vdd vss out_buffer_inv_weak
xw2 p1 n1 vdd vss out_buffer_inv_weak

* gated predrivers
xpg p2 p1 enable vdd vss out_buffer_nand2
xng n2 n1 enable vdd vss out_buffer_nand2

* drivers
xpd clk_p p2 vdd vss out_buffer_inv_drive
xnd clk_n n2 vdd vss out_buffer_inv_drive

* output alignment
* the keepers are nor gates so that they let both outputs sit low while disabled.
xkp clk_p clk_n enb vdd vss out_buffer_nor2_weak
xkn clk_n clk_p enb vdd vss out_buffer_nor2_weak

* wire loads
cw_x0 x0 vss 0.5f
cw_x1 x1 vss 1.5f
cw_enb enb vss 1f
cw_p1 p1 vss 1f
cw_n1 n1 vss 1f
cw_p2 p2 vss 2f
cw_n2 n2 vss 2f
.ends out_buffer

.subckt out_buffer_inv_input y a vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light ring load
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ light ring load
.ends out_buffer_inv_input

.subckt out_buffer_inv_min y a vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n for mobility
.ends out_buffer_inv_min

.subckt out_buffer_inv_x2 y a vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ sharp edge into split
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ twice n for mobility
.ends out_buffer_inv_x2

.subckt out_buffer_inv_split y a vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matched to pass gate
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice n for mobility
.ends out_buffer_inv_split

.subckt out_buffer_inv_weak y a vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cross-coupled
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ cross-coupled
.ends out_buffer_inv_weak

.subckt out_buffer_inv_drive y a vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives serializer load
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ twice n for mobility
.ends out_buffer_inv_drive

.subckt out_buffer_nand2 y a b vdd vss
xn1 y a mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series
xn2 mid b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ parallel pull-up
xp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ parallel pull-up
cw_mid mid vss 0.2f
.ends out_buffer_nand2

.subckt out_buffer_nor2_weak y a b vdd vss
xn1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, weak
xn2 y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, weak
xp1 mid a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ keeper, weak
xp2 y b mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ keeper, weak
cw_mid mid vss 0.2f
.ends out_buffer_nor2_weak

.subckt out_buffer_pass a y vdd vss
xn a vdd y vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matched to inverter
xp a vss y vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ matched to inverter
.ends out_buffer_pass
