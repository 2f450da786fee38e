.subckt pump_buffer in out inref vdd vss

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
cw_vbuf out vss 15f $ to the steering switches of both pumps
.ends pump_buffer
