.subckt bias enable settle ref_clk ioff ip_a in_a ip_b in_b in_buf in_mon vmid vlo vhi vup vdown g0 g1 g2 vdd vss

* enable inverter
xipe enable_b enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xine enable_b enable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* window ladder
xrtop vdd vhi vss sky130_fd_pr__res_high_po w=1 l=70 $ sets vhi
* each extra segment adds a head of about 0.93 um, taken off its neighbour
xrhigh vhi vup vss sky130_fd_pr__res_high_po w=1 l=4.47
xrup vup vmid vss sky130_fd_pr__res_high_po w=1 l=26.35 $ 0.25 V at 1.8 V
xrdown vmid vdown vss sky130_fd_pr__res_high_po w=1 l=26.35 $ 0.25 V at 1.8 V
xrlow vdown vlo vss sky130_fd_pr__res_high_po w=1 l=4.47
xrbottom vlo ladder vss sky130_fd_pr__res_high_po w=1 l=59 $ sets vlo
xlen ladder enable vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ladder off when disabled

* amplifier tail bias
xbt tailbias tailbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrt tailbias tailres vss sky130_fd_pr__res_high_po w=0.5 l=70 $ about 10 uA
xten tailres enable vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* amplifier
xtail tail tailbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirrors the tail bias
xina loada sense tail vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ low input common mode
xinb gate vlo tail vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xla loada loada vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlb gate loada vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcc gate vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ dominant pole of the loop
xoffg gate enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ all sources off when disabled

* reference resistor
xmain sense gate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ unit source, long for matching
xrref sense vss vss sky130_fd_pr__res_high_po w=1 l=168 $ vlo across it gives 10 uA

* pump reference, ptat share
* the 1:8 input pair runs in weak inversion, so ptat_sense settles about n kT/q ln 8 above vss and
* the current through xrptat is proportional to absolute temperature over a res_high_po resistor.
xptail ptat_tail tailbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a quarter of the tail bias
xpina ptat_load vss ptat_tail vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 $ one unit
xpinb ptat_diode ptat_sense ptat_tail vdd sky130_fd_pr__pfet_01v8 w=64 l=1 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ eight units
xpla ptat_diode ptat_diode vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplb ptat_load ptat_diode vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpcc ptat_load vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ dominant pole of the loop
xpoffg ptat_load enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xptat ptat_sense ptat_load vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xrptat ptat_sense vss vss sky130_fd_pr__res_high_po w=1 l=47 $ 7.5 uA at 27 C

* pump reference diode
* the ptat copy feeds a diode of 15 - f units, so each eight-unit output carries 8/(15 - f) of the
* reference. the three code bits take out 4, 2 and 1 units at their gates.
xpref pref ptat_load vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ copy of xptat
* every unit and every output is a long device under a four times stronger short one, as in the
* pumps, so the long devices see the same small drain voltage whatever the output node does.
xunit8 mid8 pref vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=8 ad=2.32 as=2.32 pd=18.32 ps=18.32 $ eight units always in
xunit8c pref pref mid8 vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=8 ad=2.32 as=2.32 pd=18.32 ps=18.32
xunit4 mid4 unit4 vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=1.16 as=1.16 pd=9.16 ps=9.16
xunit4c pref unit4 mid4 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=1.16 as=1.16 pd=9.16 ps=9.16
xunit2 mid2 unit2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit2c pref unit2 mid2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit1 mid1 unit1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit1c pref unit1 mid1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnboff pref enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* fine code gate switches
xg2p g2_b g2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xg2n g2_b g2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg1p g1_b g1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xg1n g1_b g1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg0p g0_b g0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xg0n g0_b g0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs4n pref g2_b unit4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long against leakage into the reference when hot
xs4p pref g2 unit4 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long against leakage into the reference when hot
xs4off unit4 g2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long against leakage into the reference when hot
xs2n pref g1_b unit2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long against leakage into the reference when hot
xs2p pref g1 unit2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long against leakage into the reference when hot
xs2off unit2 g1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long against leakage into the reference when hot
xs1n pref g0_b unit1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long against leakage into the reference when hot
xs1p pref g0 unit1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long against leakage into the reference when hot
xs1off unit1 g0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long against leakage into the reference when hot

* sourced outputs
xsrc_pump mid_p pref vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=8 ad=2.32 as=2.32 pd=18.32 ps=18.32 $ eight units
xsrc_pumpc pref_p pref mid_p vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=8 ad=2.32 as=2.32 pd=18.32 ps=18.32
xpref_p pref_pmid pref_p vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xpref_pc pref_p pref_p pref_pmid vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xpoffp pref_p enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsrc_a mid_in_a pref_p vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xsrc_ac in_a pref_p mid_in_a vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xsrc_b mid_in_b pref_p vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xsrc_bc in_b pref_p mid_in_b vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xsrc_buf in_buf gate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xsrc_mon in_mon gate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* sunk outputs
xsnk_a mid_ip_a pref vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=8 ad=2.32 as=2.32 pd=18.32 ps=18.32 $ eight units
xsnk_ac ip_a pref mid_ip_a vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=8 ad=2.32 as=2.32 pd=18.32 ps=18.32
xsnk_b mid_ip_b pref vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=8 ad=2.32 as=2.32 pd=18.32 ps=18.32 $ eight units
xsnk_bc ip_b pref mid_ip_b vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=8 ad=2.32 as=2.32 pd=18.32 ps=18.32

* ring reference clock phases
* both phases stay low while disabled, so the reference draws nothing then.
xckp1 clock_b ref_clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xckn1 clock_b ref_clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xckp2 clock clock_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xckn2 clock clock_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor1p1 nor1_1 clock_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xnor1p2 nor1_2 late2 nor1_1 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xnor1p3 phase1 enable_b nor1_2 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xnor1n1 phase1 clock_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor1n2 phase1 late2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor1n3 phase1 enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdl1p1 early1 phase1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdl1n1 early1 phase1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdl1p2 late1 early1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdl1n2 late1 early1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor2p1 nor2_1 clock vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xnor2p2 nor2_2 late1 nor2_1 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xnor2p3 phase2 enable_b nor2_2 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xnor2n1 phase2 clock vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor2n2 phase2 late1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor2n3 phase2 enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdl2p1 early2 phase2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdl2n1 early2 phase2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdl2p2 late2 early2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdl2n2 late2 early2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* switched-capacitor ring reference
* the capacitor is made of the ring's own mim unit, so the ring current follows the
* bank through the cap corner and frequency follows only the capacitor ratio.
* the units are split over two branches that charge on opposite phases. scnode then gives up
* half the charge twice a cycle, and the follower current into scdiode carries little ripple.
xsca sccap phase1 scnode vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ charges from scnode
xscb sccap phase2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ empties to ground
xsca_b sccap_b phase2 scnode vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xscb_b sccap_b phase1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcsc_0 sccap vss sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0 $ ring unit
xcsc_1 sccap vss sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcsc_2 sccap vss sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcsc_3 sccap vss sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcsc_4 sccap vss sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcsc_5 sccap vss sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcsc_6 sccap vss sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcsc_7 sccap vss sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcsc_8 sccap vss sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcsc_9 sccap vss sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcsc_10 sccap vss sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcsc_11 sccap vss sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcsc_12 sccap vss sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcsc_13 sccap vss sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcsc_14 sccap vss sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcsc_15 sccap vss sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcsc_16 sccap vss sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcsc_17 sccap vss sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcsc_18 sccap_b vss sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcsc_19 sccap_b vss sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcsc_20 sccap_b vss sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcsc_21 sccap_b vss sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcsc_22 sccap_b vss sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcsc_23 sccap_b vss sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcsc_24 sccap_b vss sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcsc_25 sccap_b vss sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcsc_26 sccap_b vss sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcsc_27 sccap_b vss sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcsc_28 sccap_b vss sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcsc_29 sccap_b vss sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcsc_30 sccap_b vss sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcsc_31 sccap_b vss sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcsc_32 sccap_b vss sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcsc_33 sccap_b vss sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcsc_34 sccap_b vss sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcsc_35 sccap_b vss sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcx scnode vss sky130_fd_pr__cap_mim_m3_1 w=64 l=64 $ smooths the follower current

* reference amplifier and follower, scnode held just above vlo
* the 1:3 input pair leaves scnode 50 to 130 mv above vlo, rising with temperature, so the offset
* current rises about 10 % from -40 to 125 c and makes up for the ring slowing when hot.
* the follower keeps scnode a low-impedance node, so the loop has one slow pole at scgate and
* the 50 khz gate filter stays outside it.
xtail2 tail2 tailbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fast slewing at start
xina2 loada2 vlo tail2 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one finger of xinb2
xinb2 scgate scnode tail2 vdd sky130_fd_pr__pfet_01v8 w=12 l=1 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
xla2 loada2 loada2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlb2 scgate loada2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcc2 scgate vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ dominant pole
xoffg2 scgate enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfollow scdiode scgate scnode vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ low threshold for headroom
xsc scdiode scdiode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ unit of the offset mirror
xoffd scdiode enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* offset current with filtered gate
xrlp1 scdiode lowpass1 vss sky130_fd_pr__res_high_po w=0.5 l=243 $ 50 khz corner with xclp
xrlp2 lowpass1 lowpass2 vss sky130_fd_pr__res_high_po w=0.5 l=243
xrlp3 lowpass2 lowpass3 vss sky130_fd_pr__res_high_po w=0.5 l=243
xrlp4 lowpass3 filtered vss sky130_fd_pr__res_high_po w=0.5 l=243
xclp filtered vdd sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xoff ioff filtered vdd vdd sky130_fd_pr__pfet_01v8_lvt w=144 l=2 nf=36 ad=20.88 as=22.04 pd=154.4 ps=163 $ long against flicker
xfoff filtered enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ releases the filter cap, long to keep its leakage off it when hot

* filter bypass while settle is high
* xclp must be left at the mean of scdiode when the bypass opens. ripple sampled at that edge, or
* charge left by the switches, would relax through the filter for microseconds, so the bypass runs
* through xrbypass and the half-size dummies turn on only after both switches are off.
xrbypass scdiode bypass vss sky130_fd_pr__res_high_po w=1 l=4
xsettle bypass settle filtered vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsettlep bypass settle_b filtered vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold, the gate sits mid rail
xdummyp filtered settle_d filtered vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdummyn filtered settle_dd filtered vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsip settle_b settle vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsin settle_b settle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsdp settle_d settle_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsdn settle_d settle_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsddp settle_dd settle_d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsddn settle_dd settle_d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire loads
cw_enable_b enable_b vss 3f
cw_ladder ladder vss 1f
cw_tailbias tailbias vss 2f
cw_tailres tailres vss 1f
cw_tail tail vss 2f
cw_loada loada vss 2f
cw_gate gate vss 10f
cw_sense sense vss 3f
cw_pref pref vss 5f
cw_pref_p pref_p vss 3f
cw_ptat_tail ptat_tail vss 1f
cw_ptat_load ptat_load vss 2f
cw_ptat_diode ptat_diode vss 1f
cw_ptat_sense ptat_sense vss 2f
cw_unit4 unit4 vss 1f
cw_unit2 unit2 vss 1f
cw_unit1 unit1 vss 1f
cw_mid8 mid8 vss 0.5f
cw_mid4 mid4 vss 0.5f
cw_mid2 mid2 vss 0.5f
cw_mid1 mid1 vss 0.5f
cw_mid_p mid_p vss 0.5f
cw_pref_pmid pref_pmid vss 0.5f
cw_mid_in_a mid_in_a vss 0.5f
cw_mid_in_b mid_in_b vss 0.5f
cw_mid_ip_a mid_ip_a vss 0.5f
cw_mid_ip_b mid_ip_b vss 0.5f
cw_lowpass1 lowpass1 vss 2f
cw_lowpass2 lowpass2 vss 2f
cw_lowpass3 lowpass3 vss 2f
cw_filtered filtered vss 3f
cw_bypass bypass vss 2f
cw_settle_b settle_b vss 1f
cw_settle_d settle_d vss 1f
cw_settle_dd settle_dd vss 1f
cw_clock clock vss 1f
cw_clock_b clock_b vss 1f
cw_phase1 phase1 vss 2f
cw_phase2 phase2 vss 2f
cw_sccap sccap vss 2f
cw_sccap_b sccap_b vss 2f
cw_scnode scnode vss 3f
cw_tail2 tail2 vss 2f
cw_loada2 loada2 vss 2f
cw_scgate scgate vss 3f
cw_scdiode scdiode vss 10f
.ends bias
