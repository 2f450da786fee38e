.subckt pump up upb dn dnb out vbuf ipref inref vdd vss

* up source, 10 uA reference mirrored 16:5
* each mirror is a long device under a four times stronger short one on the same gate, so the
* long devices of the reference and the output see the same small drain voltage at any level
* of out, and up and down currents match over the window.
xpd ipref_mid ipref vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74 $ five units, long for matching
xpdc ipref ipref ipref_mid vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
xps src_mid ipref vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=2 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ sixteen units for 32 uA
xpsc srcp ipref src_mid vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22

* up steering
xpo out upb srcp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low drop at 1.2 V out
xpb vbuf up srcp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches output switch
xpd_out out up out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dummy, half the switch

* down sink, 10 uA reference mirrored 16:5
xnd inref_mid inref vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ five units, long for matching
xndc inref inref inref_mid vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
xns sink_mid inref vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22 $ sixteen units for 32 uA
xnsc sinkn inref sink_mid vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22

* down steering
xno out dn sinkn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low drop at 0.5 V out
xnb vbuf dnb sinkn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches output switch
xnd_out out dnb out vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dummy, half the switch

* wire loads
cw_srcp srcp vss 3f
cw_sinkn sinkn vss 3f
cw_src_mid src_mid vss 1f
cw_sink_mid sink_mid vss 1f
cw_ipref_mid ipref_mid vss 0.5f
cw_inref_mid inref_mid vss 0.5f
.ends pump
