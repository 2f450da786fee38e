.subckt pump up upb dn dnb out vbuf ipref inref vdd vss

* up source, 10 uA reference mirrored 16:5
xpd ipref ipref vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74 $ five units, long for matching
xps srcp ipref vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=2 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ sixteen units for 32 uA

* up steering
xpo out upb srcp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low drop at 1.2 V out
xpb vbuf up srcp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches output switch

* down sink, 10 uA reference mirrored 16:5
xnd inref inref vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ five units, long for matching
xns sinkn inref vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22 $ sixteen units for 32 uA

* down steering
xno out dn sinkn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low drop at 0.5 V out
xnb vbuf dnb sinkn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches output switch

* wire loads
cw_srcp srcp vss 3f
cw_sinkn sinkn vss 3f
.ends pump
