.subckt pump_buffer in out inref g3 g4 vdd vss

* bias mirror
xnd inref inref vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ four units, weak inversion
xnt tail inref vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 $ 0.4 of the reference, for a low pair vgs

* input pair
* low-threshold devices in weak inversion, in their own p-well over deep n-well with the body
* on the tail, keep the tail current source saturated at 0.5 V input at ss and -40 C.
xin1 first in tail tail sky130_fd_pr__nfet_01v8_lvt w=120 l=0.5 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06 $ weak inversion
xin2 mirror out tail tail sky130_fd_pr__nfet_01v8_lvt w=120 l=0.5 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06 $ weak inversion
xpl1 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.6 l=0.5 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ low threshold for 1.2 V input at ss and -40 C
xpl2 first mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.6 l=0.5 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ low threshold for 1.2 V input at ss and -40 C

* output stage
xpo out first vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=0.5 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ forty times load

* coarse code, 1, 2, 4 or 8 sink slices
xc1p1 c1_stack g3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc1p2 c1_b g4 c1_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc1n1 c1_b g3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1n2 c1_b g4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1ip c1 c1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc1in c1 c1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2bp c2_b g4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc2bn c2_b g4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2ip c2 c2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc2in c2 c2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc3p1 c3_b g3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc3p2 c3_b g4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc3n1 c3_b g3 c3_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc3n2 c3_stack g4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc3ip c3 c3_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc3in c3 c3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output sink, 15 uA a slice
* the sink follows the pump slices, so it stays above the largest current that one cell can leave
* on out at every code.
xsink0 out inref vdd vss vdd vss pump_buffer_sink
xsink1 out inref c1 c1_b vdd vss pump_buffer_sink
xsink2 out inref c2 c2_b vdd vss pump_buffer_sink
xsink3 out inref c2 c2_b vdd vss pump_buffer_sink
xsink4 out inref c3 c3_b vdd vss pump_buffer_sink
xsink5 out inref c3 c3_b vdd vss pump_buffer_sink
xsink6 out inref c3 c3_b vdd vss pump_buffer_sink
xsink7 out inref c3 c3_b vdd vss pump_buffer_sink

* compensation
xrz first zero vss sky130_fd_pr__res_high_po w=1 l=1 $ nulling resistor
xcc zero out sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ about 0.5 pF
xcl out vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF steering reservoir

* wire loads
cw_tail tail vss 2f
cw_first first vss 3f
cw_mirror mirror vss 2f
cw_zero zero vss 1f
cw_vbuf out vss 15f $ to the steering switches of both pumps
cw_c1 c1 vss 2f
cw_c2 c2 vss 2f
cw_c3 c3 vss 3f
cw_c1_b c1_b vss 2f
cw_c2_b c2_b vss 2f
cw_c3_b c3_b vss 3f
.ends pump_buffer

.subckt pump_buffer_sink out inref on on_b vdd vss
xgn inref on gate vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long against leakage into the reference when hot
xgp inref on_b gate vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long against leakage into the reference when hot
xgoff gate on_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long against leakage into the reference when hot
xno out gate vss vss sky130_fd_pr__nfet_01v8 w=30 l=1 nf=6 ad=4.35 as=4.35 pd=31.74 ps=31.74 $ 1.5 times the reference
cw_gate gate vss 1f
.ends pump_buffer_sink
