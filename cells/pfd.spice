.subckt pfd ref fb clear up upb dn dnb vdd vss

* up flop
* up_arm is precharged while ref is low and the detector is out of reset, and ref rising
* then pulls up_set_b low. Both nodes are dynamic for at most half a reference period.
xua1 up_arm_stack ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge
xua2 up_arm reset up_arm_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge
xua3 up_arm reset vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast discharge on reset
xus1 up_set_b up_arm vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ sets the reset edge
xus2 up_set_b ref up_set_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sets the set edge
xus3 up_set_stack up_arm vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sets the set edge

* down flop
xda1 dn_arm_stack fb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge
xda2 dn_arm reset dn_arm_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge
xda3 dn_arm reset vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast discharge on reset
xds1 dn_set_b dn_arm vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ sets the reset edge
xds2 dn_set_b fb dn_set_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sets the set edge
xds3 dn_set_stack dn_arm vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sets the set edge

* up outputs
* A transmission gate in the true path stands in for the extra inverter of the inverted
* path, so both outputs switch together.
xutn up_set_b vdd up_pass vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches one inverter
xutp up_set_b vss up_pass vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches one inverter
xuon up up_pass vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ drives switch gate
xuop up up_pass vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ drives switch gate
xubn1 upb_mid up_set_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ aligns the reset edge
xubp1 upb_mid up_set_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ aligns the set edge
xubn2 upb upb_mid vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ drives switch gate
xubp2 upb upb_mid vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ drives switch gate

* down outputs
xdtn dn_set_b vdd dn_pass vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches one inverter
xdtp dn_set_b vss dn_pass vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches one inverter
xdon dn dn_pass vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ drives switch gate
xdop dn dn_pass vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ drives switch gate
xdbn1 dnb_mid dn_set_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ aligns the reset edge
xdbp1 dnb_mid dn_set_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ aligns the set edge
xdbn2 dnb dnb_mid vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ drives switch gate
xdbp2 dnb dnb_mid vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ drives switch gate

* reset, up and dn or clear
* The and-or-invert gate and the inverter keep both pumps fully on for about 300 ps before
* reset falls, which removes the dead zone. Clear holds reset high on its own.
xrn1 reset_b up reset_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair
xrn2 reset_stack dn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair
xrn3 reset_b clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static only
xrp1 reset_pair up vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pair
xrp2 reset_pair dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pair
xrp3 reset_b clear reset_pair vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series with pair
xrin reset reset_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives four gates
xrip reset reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives four gates

* wire loads
cw_up_arm_stack up_arm_stack vss 0.3f
cw_up_arm up_arm vss 1.5f
cw_up_set_b up_set_b vss 1.5f
cw_up_set_stack up_set_stack vss 0.3f
cw_upb_mid upb_mid vss 0.5f
cw_up_pass up_pass vss 0.5f
cw_dn_arm_stack dn_arm_stack vss 0.3f
cw_dn_arm dn_arm vss 1.5f
cw_dn_set_b dn_set_b vss 1.5f
cw_dn_set_stack dn_set_stack vss 0.3f
cw_dnb_mid dnb_mid vss 0.5f
cw_dn_pass dn_pass vss 0.5f
cw_reset_b reset_b vss 1f
cw_reset_stack reset_stack vss 0.3f
cw_reset_pair reset_pair vss 0.3f
cw_reset reset vss 3f
.ends pfd
