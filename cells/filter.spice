.subckt filter in vctrl hold vmid vdd vss

* every mim has its bottom plate (c1, metal3) on vss, so its substrate
* parasitic is shorted and nothing extra loads cp or vctrl

* zero
xr1 in zero vss sky130_fd_pr__res_high_po w=1.41 l=42.2 $ 10k at tt
xc1a zero vss sky130_fd_pr__cap_mim_m3_1 w=61 l=61 $ quarter of 30p
xc1b zero vss sky130_fd_pr__cap_mim_m3_1 w=61 l=61 $ quarter of 30p
xc1c zero vss sky130_fd_pr__cap_mim_m3_1 w=61 l=61 $ quarter of 30p
xc1d zero vss sky130_fd_pr__cap_mim_m3_1 w=61 l=61 $ quarter of 30p

* second pole
xc2 in vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 2p less pump drains

* third pole
xr3 in vctrl vss sky130_fd_pr__res_high_po w=1.41 l=42.2 $ 10k, same as r1
xc3 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2 $ 0.4p less v2i and monitor gates

* hold
* vmid sits mid-supply, so standard devices get under 0.9 V of gate drive and a raised
* threshold from the body. Low-threshold devices keep both halves conducting at ss and -40 C.
xmhi hold_b hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xmhp hold_b hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
xmcn in hold vmid vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ well below r1, long for leakage
xmcp in hold_b vmid vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ well below r1, long for leakage
xmvn vctrl hold vmid vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only c3 to move
xmvp vctrl hold_b vmid vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ only c3 to move

* wire loads
cw_cp in vss 20f $ both pumps, the buffer input and the filter
cw_vctrl vctrl vss 15f $ to the v-to-i and the monitor
cw_zero zero vss 5f
cw_hold_b hold_b vss 1f

.ends filter
