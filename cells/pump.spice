.subckt pump up upb dn dnb out vbuf ipref inref g3 g4 vdd vss

* reference diodes
* each mirror is a long device under a four times stronger short one on the same gate, so the
* long devices of the reference and of every slice see the same small drain voltage at any level
* of out, and up and down currents match over the window.
xpd ipref_mid ipref vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74 $ one slice, long for matching
xpdc ipref ipref ipref_mid vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
xnd inref_mid inref vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ one slice, long for matching
xndc inref inref inref_mid vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74

* coarse code, 1, 2, 4 or 8 slices
xc1p1 c1_stack g3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc1p2 c1_b g4 c1_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc1n1 c1_b g3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1n2 c1_b g4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1ip c1 c1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc1in c1 c1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2bp c2_b g4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc2bn c2_b g4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2ip c2 c2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc2in c2 c2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc3p1 c3_b g3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc3p2 c3_b g4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc3n1 c3_b g3 c3_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc3n2 c3_stack g4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc3ip c3 c3_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc3in c3 c3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* slices
* slice 0 is always on. Its gate switches are kept and tied on, so every slice presents the same
* gate network to the reference.
xslice0 up upb dn dnb out vbuf ipref inref vdd vss vdd vss pump_slice
xslice1 up upb dn dnb out vbuf ipref inref c1 c1_b vdd vss pump_slice
xslice2 up upb dn dnb out vbuf ipref inref c2 c2_b vdd vss pump_slice
xslice3 up upb dn dnb out vbuf ipref inref c2 c2_b vdd vss pump_slice
xslice4 up upb dn dnb out vbuf ipref inref c3 c3_b vdd vss pump_slice
xslice5 up upb dn dnb out vbuf ipref inref c3 c3_b vdd vss pump_slice
xslice6 up upb dn dnb out vbuf ipref inref c3 c3_b vdd vss pump_slice
xslice7 up upb dn dnb out vbuf ipref inref c3 c3_b vdd vss pump_slice

* wire loads
cw_ipref_mid ipref_mid vss 0.5f
cw_inref_mid inref_mid vss 0.5f
cw_c1 c1 vss 2f
cw_c2 c2 vss 2f
cw_c3 c3 vss 3f
cw_c1_b c1_b vss 2f
cw_c2_b c2_b vss 2f
cw_c3_b c3_b vss 3f
.ends pump

.subckt pump_slice up upb dn dnb out vbuf ipref inref on on_b vdd vss

* gate switches
xpgn ipref on pgate vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long against leakage into the reference when hot
xpgp ipref on_b pgate vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long against leakage into the reference when hot
xpgoff pgate on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long against leakage into the reference when hot
xngn inref on ngate vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long against leakage into the reference when hot
xngp inref on_b ngate vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long against leakage into the reference when hot
xngoff ngate on_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long against leakage into the reference when hot

* switch drive
* an idle slice holds its output switches off and its buffer-side switches on, so it neither
* toggles nor leaks into out, and the switch charge follows the slice count. The NOR pull-downs
* are sized so that each buffer-side switch moves with its output switch.
xponp1 po up vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xponp2 po on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xponn1 po up po_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xponn2 po_stack on vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpbnp1 pb_stack upb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpbnp2 pb on_b pb_stack vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpbnn1 pb upb vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbnn2 pb on_b vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnonp1 no_stack dnb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnonp2 no on_b no_stack vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnonn1 no dnb vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnonn2 no on_b vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnbnp1 nb dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnbnp2 nb on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnbnn1 nb dn nb_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnbnn2 nb_stack on vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* up source
xps src_mid pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74 $ 1:1 with the reference diode
xpsc srcp pgate src_mid vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74

* up steering
xpo out po srcp vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low drop at 1.15 V out, small for little switch charge
xpb vbuf pb srcp vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches output switch
xpd_out out pb out vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ dummy, half the switch

* down sink
xns sink_mid ngate vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ 1:1 with the reference diode
xnsc sinkn ngate sink_mid vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74

* down steering
xno out no sinkn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ low drop at 0.55 V out
xnb vbuf nb sinkn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches output switch
xnd_out out nb out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy, half the switch

* wire loads
cw_pgate pgate vss 1f
cw_po po vss 0.5f
cw_pb pb vss 0.5f
cw_no no vss 0.5f
cw_nb nb vss 0.5f
cw_po_stack po_stack vss 0.2f
cw_pb_stack pb_stack vss 0.2f
cw_no_stack no_stack vss 0.2f
cw_nb_stack nb_stack vss 0.2f
cw_ngate ngate vss 1f
cw_srcp srcp vss 1f
cw_sinkn sinkn vss 1f
cw_src_mid src_mid vss 0.5f
cw_sink_mid sink_mid vss 0.5f
.ends pump_slice
