.subckt filter in vctrl hold hl0 hl1 enable vmid vup vdown vdd vss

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

* control inverters
xhi hold_b hold vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the c1 switch
xhp hold_b hold vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the c1 switch
xhbn hold_d hold_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhbp hold_d hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xl0n hl0_b hl0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl0p hl0_b hl0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xl1n hl1_b hl1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl1p hl1_b hl1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xenn enable_b enable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenp enable_b enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* level select on hl1 hl0, 00 and 11 vmid, 01 vup, 10 vdown
* low-threshold gates pass every level. They are four times minimum, so the ladder rather than the
* gates sets how fast the buffer input follows a new level.
xsun vup hl0 even vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsup vup hl0_b even vdd sky130_fd_pr__pfet_01v8_lvt w=3.36 l=0.35 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xsmn vmid hl0_b even vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsmp vmid hl0 even vdd sky130_fd_pr__pfet_01v8_lvt w=3.36 l=0.35 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xsdn vdown hl0_b odd vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsdp vdown hl0 odd vdd sky130_fd_pr__pfet_01v8_lvt w=3.36 l=0.35 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xsmn2 vmid hl0 odd vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsmp2 vmid hl0_b odd vdd sky130_fd_pr__pfet_01v8_lvt w=3.36 l=0.35 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xsen even hl1_b target vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsep even hl1 target vdd sky130_fd_pr__pfet_01v8_lvt w=3.36 l=0.35 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xson odd hl1 target vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsop odd hl1_b target vdd sky130_fd_pr__pfet_01v8_lvt w=3.36 l=0.35 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* level buffer bias
xnr vdd nbias vss sky130_fd_pr__res_high_po w=1 l=320 $ about 10 uA at tt
xnd nbias nbias nbias_src vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit of the n tail
xne nbias_src enable vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnoff nbias enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ unit of the p tail
xpr pbias pbias_src vss sky130_fd_pr__res_high_po w=1 l=300 $ about 12 uA at tt
xpe pbias_src enable vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpoff pbias enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* level buffer
* at ss and -40 c both thresholds come near 0.7 V, so an nmos pair has no tail headroom at the low
* level and a pmos pair none at the high level. Two followers, one of each, share the output, and
* near either end the one that still works holds the level.
* the buffer runs whenever enable is high and keeps the level node at vmid in lock, so the hold
* switches see at most a few hundred mV with their gates at the rails.
xntail ntail nbias vss vss sky130_fd_pr__nfet_01v8 w=60 l=1 nf=6 ad=8.7 as=9.86 pd=64.74 ps=73.37 $ twelve units, the high level rests on this follower alone
xnin1 nmirror target ntail ntail sky130_fd_pr__nfet_01v8_lvt w=80 l=1 nf=8 ad=11.6 as=12.76 pd=86.32 ps=94.9 $ own p-well, body on tail
xnin2 level level ntail ntail sky130_fd_pr__nfet_01v8_lvt w=80 l=1 nf=8 ad=11.6 as=12.76 pd=86.32 ps=94.9 $ own p-well, body on tail
xnm1 nmirror nmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=8 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ low threshold for headroom, long against the drain mismatch
xnm2 level nmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=8 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ low threshold for headroom, long against the drain mismatch
xnmoff nmirror enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xptail ptail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=224 l=0.5 nf=28 ad=32.48 as=33.64 pd=240.24 ps=248.82 $ seven units, wide for a low saturation voltage
xpin1 pmirror target ptail ptail sky130_fd_pr__pfet_01v8_lvt w=384 l=1 nf=48 ad=55.68 as=56.84 pd=411.84 ps=420.42 $ weak inversion for headroom, long against dibl
xpin2 level level ptail ptail sky130_fd_pr__pfet_01v8_lvt w=384 l=1 nf=48 ad=55.68 as=56.84 pd=411.84 ps=420.42 $ weak inversion for headroom, long against dibl
xpm1 pmirror pmirror vss vss sky130_fd_pr__nfet_01v8 w=64 l=2 nf=8 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ long against the drain mismatch, wide to leave the pair saturated
xpm2 level pmirror vss vss sky130_fd_pr__nfet_01v8 w=64 l=2 nf=8 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ long against the drain mismatch, wide to leave the pair saturated
xpmoff pmirror enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hold switches
* low-threshold devices, because the levels sit mid-supply with the body raising both thresholds.
xzn zero hold_d level vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ c1 settles with the buffer, not the switch
xzp zero hold_b level vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ c1 settles with the buffer, not the switch
xmcn in hold_d level vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcp in hold_b level vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmvn vctrl hold_d level vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only c3 to move
xmvp vctrl hold_b level vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ only c3 to move

* wire loads
cw_cp in vss 20f $ both pumps, the buffer input and the filter
cw_vctrl vctrl vss 15f $ to the v-to-i and the monitor
cw_zero zero vss 5f
cw_hold_b hold_b vss 2f
cw_hold_d hold_d vss 2f
cw_hl0_b hl0_b vss 1f
cw_hl1_b hl1_b vss 1f
cw_enable_b enable_b vss 1f
cw_even even vss 1f
cw_odd odd vss 1f
cw_target target vss 2f
cw_nbias nbias vss 2f
cw_nbias_src nbias_src vss 1f
cw_pbias pbias vss 3f
cw_pbias_src pbias_src vss 1f
cw_ntail ntail vss 3f
cw_nmirror nmirror vss 3f
cw_ptail ptail vss 5f
cw_pmirror pmirror vss 3f
cw_level level vss 10f $ to the three hold switches

.ends filter
