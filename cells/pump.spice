.subckt pump up upb dn dnb out vbuf ipref inref vdd vss

* up source, 10 uA reference mirrored 16:5
xpd ipref ipref vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=5 ad=5.8 as=5.8 pd=42.9 ps=42.9 $ five units, long for matching
xps srcp ipref vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=2 nf=16 ad=18.56 as=18.56 pd=137.3 ps=137.3 $ sixteen units for 32 uA

* up steering
xpo out upb srcp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low drop at 1.2 V out
xpb vbuf up srcp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches output switch

* down sink, 10 uA reference mirrored 16:5
xnd inref inref vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=5 ad=2.9 as=2.9 pd=22.9 ps=22.9 $ five units, long for matching
xns sinkn inref vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=16 ad=9.28 as=9.28 pd=73.28 ps=73.28 $ sixteen units for 32 uA

* down steering
xno out dn sinkn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low drop at 0.5 V out
xnb vbuf dnb sinkn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches output switch

* wire loads
cw_srcp srcp vss 3f
cw_sinkn sinkn vss 3f
.ends pump
