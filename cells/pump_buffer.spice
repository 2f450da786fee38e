.subckt pump_buffer in out inref vdd vss

* bias mirror
xnd inref inref vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ four units, weak inversion
xnt tail inref vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ low saturation voltage

* input pair
* Low-threshold devices in weak inversion keep the tail out of deep triode at 0.5 V input.
xin1 first in tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ weak inversion
xin2 mirror out tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ weak inversion
xpl1 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ short for low gate drop
xpl2 first mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ short for low gate drop

* output stage
xpo out first vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ sixteen times load
xno out inref vss vss sky130_fd_pr__nfet_01v8 w=160 l=1 nf=32 ad=23.2 as=24.65 pd=169.3 ps=179.9 $ 80 uA sinks both pumps

* compensation
xrz first zero vss sky130_fd_pr__res_high_po w=1 l=1 $ nulling resistor
xcc zero out sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ about 0.5 pF
xcl out vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF steering reservoir

* wire loads
cw_tail tail vss 2f
cw_first first vss 3f
cw_mirror mirror vss 2f
cw_zero zero vss 1f
.ends pump_buffer
