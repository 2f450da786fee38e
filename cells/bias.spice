.subckt bias enable settle ioff ip_a in_a ip_b in_b in_buf in_mon vmid vlo vhi vdd vss

* enable inverter
xipe enable_b enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xine enable_b enable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* window ladder
xrtop vdd vhi vss sky130_fd_pr__res_high_po w=1 l=70 $ sets vhi
xrhigh vhi vmid vss sky130_fd_pr__res_high_po w=1 l=32
xrlow vmid vlo vss sky130_fd_pr__res_high_po w=1 l=32
xrbottom vlo ladder vss sky130_fd_pr__res_high_po w=1 l=59 $ sets vlo
xlen ladder enable vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ladder off when disabled

* amplifier tail bias
xbt tailbias tailbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrt tailbias tailres vss sky130_fd_pr__res_high_po w=0.5 l=70 $ about 10 uA
xten tailres enable vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* amplifier
xtail tail tailbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirrors the tail bias
xina loada sense tail vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ low input common mode
xinb gate vlo tail vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xla loada loada vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlb gate loada vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcc gate vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ dominant pole of the loop
xoffg gate enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ all sources off when disabled

* reference resistor
xmain sense gate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ unit source, long for matching
xrref sense vss vss sky130_fd_pr__res_high_po w=1 l=168 $ vlo across it gives 10 uA

* sourced outputs
xsrc_a in_a gate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xsrc_b in_b gate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xsrc_buf in_buf gate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xsrc_mon in_mon gate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* sunk outputs
xsrc_sink nbias gate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xnb nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit sink
xsnk_a ip_a nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsnk_b ip_b nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnboff nbias enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* offset current with filtered gate
xrlp1 gate lowpass1 vss sky130_fd_pr__res_high_po w=0.5 l=243 $ 50 khz corner with xclp
xrlp2 lowpass1 lowpass2 vss sky130_fd_pr__res_high_po w=0.5 l=243
xrlp3 lowpass2 lowpass3 vss sky130_fd_pr__res_high_po w=0.5 l=243
xrlp4 lowpass3 filtered vss sky130_fd_pr__res_high_po w=0.5 l=243
xclp filtered vdd sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xsettle gate settle filtered vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bypass for a fast start
xoff ioff filtered vdd vdd sky130_fd_pr__pfet_01v8 w=144 l=2 nf=36 ad=20.88 as=22.04 pd=154.4 ps=163 $ long against flicker
xfoff filtered enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ releases the filter cap

* wire loads
cw_enable_b enable_b vss 3f
cw_ladder ladder vss 1f
cw_tailbias tailbias vss 2f
cw_tailres tailres vss 1f
cw_tail tail vss 2f
cw_loada loada vss 2f
cw_gate gate vss 10f
cw_sense sense vss 3f
cw_nbias nbias vss 3f
cw_lowpass1 lowpass1 vss 2f
cw_lowpass2 lowpass2 vss 2f
cw_lowpass3 lowpass3 vss 2f
cw_filtered filtered vss 3f
.ends bias
