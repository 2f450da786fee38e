.subckt v2i vctrl ioff enable vp vn vdd vss

* enable inverter
xipe enable_b enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xine enable_b enable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* degenerated input
xmv signal vctrl source vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.5 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ wide for a low threshold
xrd source rbottom vss sky130_fd_pr__res_high_po w=1 l=18 $ sets kvco
* the limit device copies the whole ring current at half its size, so the signal current
* stops near the offset current and the ring stays below the divider's top frequency.
xlim rbottom vn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ current limit, off with vn

* signal current folded onto ioff
xpa signal signal vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ low threshold keeps xmv saturated at ss and -40 c
xpb ioff signal vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16

* bleed
* xbs holds a standing current in xmv so that its gm keeps up at the bottom of the window, and xbr takes
* the same current off ioff, so the ring current holds. A larger bleed lowers V0 further, but at ss and
* -40 c xbs then leaves saturation at the window bottom and steepens the tuning curve there instead.
xbp bleed vp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ about 5 uA at ss, -40 c
xbd bleed bleed vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ long against flicker
xbs source bleed vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbr ioff bleed vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* starving biases
* the diode gate reaches its drain through a transmission gate, so no bias current flows in the enable switch.
xnd ioff vn vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ unit of the ring starving sink
xtgn ioff enable vn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtgp ioff enable_b vn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnm vp vn vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xpd vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ unit of the ring starving source

* off state
xoffp vp enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xoffn vn enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire loads
cw_enable_b enable_b vss 2f
cw_signal signal vss 3f
cw_source source vss 2f
cw_rbottom rbottom vss 1f
cw_bleed bleed vss 2f
cw_vp vp vss 10f
cw_vn vn vss 10f
.ends v2i
