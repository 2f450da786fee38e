.subckt pfd ref fb clear up upb dn dnb vdd vss

* input inverters
xrin ref_n ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ threshold at mid-supply
xrip ref_n ref vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ threshold at mid-supply
xfin fb_n fb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ threshold at mid-supply
xfip fb_n fb vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ threshold at mid-supply

* up side, input gate
xuan1 up_in ref_n up_in_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xuan2 up_in_stack up_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xuap1 up_in ref_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xuap2 up_in up_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* up side, latch
xuhn1 up_hold up_in up_hold_stack vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xuhn2 up_hold_stack up_latch vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xuhp1 up_hold up_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xuhp2 up_hold up_latch vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xuln1 up_latch up_hold up_latch_stack vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xuln2 up_latch_stack reset_n vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xulp1 up_latch up_hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xulp2 up_latch reset_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* up side, output gate
xuon1 up_n up_in up_out_stack1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xuon2 up_out_stack1 up_hold up_out_stack2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xuon3 up_out_stack2 reset_n vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xuop1 up_n up_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xuop2 up_n up_hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xuop3 up_n reset_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* up drivers
* both sides share one driver, an inverter path and a pass-gate path from the same buffered node,
* and every pump slice gates both. The two paths arrive together at the slices, so each steering
* pair switches on one edge and off on an equally strong one.
xu1n up_e1 up_n vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xu1p up_e1 up_n vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
xuan up_a1 up_e1 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xuap up_a1 up_e1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xutn up_e1 vdd up_b1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stands in for one inverter
xutp up_e1 vss up_b1 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ stands in for one inverter
xuon up up_a1 vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives eight slice gates
xuop up up_a1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ drives eight slice gates
xubn upb up_b1 vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives eight slice gates
xubp upb up_b1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ drives eight slice gates

* down side, input gate
xdan1 dn_in fb_n dn_in_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdan2 dn_in_stack dn_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdap1 dn_in fb_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdap2 dn_in dn_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* down side, latch
xdhn1 dn_hold dn_in dn_hold_stack vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xdhn2 dn_hold_stack dn_latch vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xdhp1 dn_hold dn_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdhp2 dn_hold dn_latch vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdln1 dn_latch dn_hold dn_latch_stack vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xdln2 dn_latch_stack reset_n vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xdlp1 dn_latch dn_hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdlp2 dn_latch reset_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* down side, output gate
xdon1 dn_n dn_in dn_out_stack1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xdon2 dn_out_stack1 dn_hold dn_out_stack2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xdon3 dn_out_stack2 reset_n vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xdop1 dn_n dn_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdop2 dn_n dn_hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdop3 dn_n reset_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* down drivers
xd1n dn_e1 dn_n vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xd1p dn_e1 dn_n vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
xdan dn_a1 dn_e1 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xdap dn_a1 dn_e1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xdtn dn_e1 vdd dn_b1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stands in for one inverter
xdtp dn_e1 vss dn_b1 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ stands in for one inverter
xdon dn dn_a1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives eight slice gates
xdop dn dn_a1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives eight slice gates
xdbn dnb dn_b1 vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives eight slice gates
xdbp dnb dn_b1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ drives eight slice gates

* reset with delay
* reset_late rises only once both up_n and dn_n have fallen, and its series pull-up is the
* delay that keeps both pumps fully on for about 200 ps before reset_n falls, against the dead
* zone. clear holds reset_n low.
xrqn1 reset_late up_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrqn2 reset_late dn_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrqp1 reset_stack up_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ reset delay
xrqp2 reset_late dn_n reset_stack vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ reset delay
xrnn1 reset_n reset_late vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xrnn2 reset_n clear vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xrnp1 reset_nor reset_late vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xrnp2 reset_n clear reset_nor vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62

* wire loads, outputs to the pump
cw_up up vss 4f
cw_upb upb vss 4f
cw_dn dn vss 4f
cw_dnb dnb vss 4f

* wire loads, inside
cw_ref_n ref_n vss 0.5f
cw_fb_n fb_n vss 0.5f
cw_up_in up_in vss 1f
cw_up_hold up_hold vss 1f
cw_up_latch up_latch vss 0.5f
cw_up_n up_n vss 1f
cw_up_e1 up_e1 vss 0.5f
cw_up_a1 up_a1 vss 0.5f
cw_up_b1 up_b1 vss 0.5f
cw_dn_in dn_in vss 1f
cw_dn_hold dn_hold vss 1f
cw_dn_latch dn_latch vss 0.5f
cw_dn_n dn_n vss 1f
cw_dn_e1 dn_e1 vss 0.5f
cw_dn_a1 dn_a1 vss 0.5f
cw_dn_b1 dn_b1 vss 0.5f
cw_reset_stack reset_stack vss 0.3f
cw_reset_late reset_late vss 1f
cw_reset_n reset_n vss 3f
.ends pfd
