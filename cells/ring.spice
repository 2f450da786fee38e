.subckt ring vp vn enable b0 b1 b2 o1 o2 o3 vdd vss

* control inverters
xip_enable enable_b enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin_enable enable_b enable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip_b0 b0_b b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin_b0 b0_b b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip_b1 b1_b b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin_b1 b1_b b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip_b2 b2_b b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin_b2 b2_b b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* stage 1
xsp1 hp1 vp vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=0.5 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.06 $ starving source
xp1 o1 o3 hp1 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ low threshold for headroom
xn1 o1 o3 hn1 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ low threshold for headroom
xsn1 hn1 vn vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ starving sink
xc0_1_0 o1 vss sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0 $ fixed load, same unit as the bank
xc0_1_1 o1 vss sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xc0_1_2 o1 vss sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xc0_1_3 o1 vss sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb0_1_0 o1 bank0_1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xsw0_1 bank0_1 b0_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ scaled with the bank
xcb1_1_0 o1 bank1_1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb1_1_1 o1 bank1_1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xsw1_1 bank1_1 b1_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcb2_1_0 o1 bank2_1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb2_1_1 o1 bank2_1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb2_1_2 o1 bank2_1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb2_1_3 o1 bank2_1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xsw2_1 bank2_1 b2_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* stage 2
xsp2 hp2 vp vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=0.5 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.06
xp2 o2 o1 hp2 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xn2 o2 o1 hn2 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsn2 hn2 vn vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xc0_2_0 o2 vss sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xc0_2_1 o2 vss sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xc0_2_2 o2 vss sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xc0_2_3 o2 vss sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb0_2_0 o2 bank0_2 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xsw0_2 bank0_2 b0_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb1_2_0 o2 bank1_2 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb1_2_1 o2 bank1_2 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xsw1_2 bank1_2 b1_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcb2_2_0 o2 bank2_2 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb2_2_1 o2 bank2_2 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb2_2_2 o2 bank2_2 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb2_2_3 o2 bank2_2 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xsw2_2 bank2_2 b2_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* stage 3
xsp3 hp3 vp vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=0.5 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.06
xp3 o3 o2 hp3 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xn3 o3 o2 hn3 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsn3 hn3 vn vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xc0_3_0 o3 vss sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xc0_3_1 o3 vss sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xc0_3_2 o3 vss sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xc0_3_3 o3 vss sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb0_3_0 o3 bank0_3 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xsw0_3 bank0_3 b0_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb1_3_0 o3 bank1_3 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb1_3_1 o3 bank1_3 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xsw1_3 bank1_3 b1_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcb2_3_0 o3 bank2_3 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb2_3_1 o3 bank2_3 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb2_3_2 o3 bank2_3 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb2_3_3 o3 bank2_3 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xsw2_3 bank2_3 b2_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* stop state
xhold1 o1 enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ o1 low when stopped
xhold2 o2 enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ o2 high
xhold3 o3 enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ o3 low
.ends ring
