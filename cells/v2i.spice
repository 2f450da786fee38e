.subckt v2i vctrl ioff enable vp vn vdd vss

* enable inverter
xipe enable_b enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xine enable_b enable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* degenerated input
xmv signal vctrl source vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ wide for a low threshold
xrd source rbottom vss sky130_fd_pr__res_high_po w=1 l=35 $ sets kvco
xen rbottom enable vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small drop against rd

* signal current folded onto ioff
* The signal diode is wide so that its drain sits high enough to keep xmv saturated at the top of the window at ss and -40 C.
xpa signal signal vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16
xpb ioff signal vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16

* starving biases
* The diode gate reaches its drain through a transmission gate, so no bias current flows in the enable switch.
xnd ioff vn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit of the ring starving sink
xtgn ioff enable vn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtgp ioff enable_b vn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnm vp vn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpd vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ unit of the ring starving source

* off state
xoffp vp enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xoffn vn enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire loads
cw_enable_b enable_b vss 2f
cw_signal signal vss 3f
cw_source source vss 2f
cw_rbottom rbottom vss 1f
.ends v2i
