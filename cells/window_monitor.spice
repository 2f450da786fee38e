.subckt window_monitor vctrl vlo vhi inref enable low high vdd vss

* reference and enable
* the reference diode and both tails share one switched source, so enable cuts every
* branch and the mirror ratio does not depend on the switch drop.
xref inref inref common vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10u, long for matching
xen common enable vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide, few mV drop

* high comparator
xht high_tail inref common vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5u tail
xh1 high_out vctrl high_tail vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um2 for offset
xh2 high_diode vhi high_tail vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um2 for offset
xhd high_diode high_diode vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror diode
xhm high_out high_diode vdd vdd sky130_fd_pr__pfet_01v8 w=3.7 l=1 ad=1.073 as=1.073 pd=7.98 ps=7.98 $ 0.925 of diode

* high hysteresis and output
* the switched branch adds 0.15 of the diode current while high is low, so the mirror ratio
* steps from 1.075 to 0.925 and the two trip points sit either side of vhi.
xhs high_hyst high vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ hysteresis switch
xhh high_out high_diode high_hyst vdd sky130_fd_pr__pfet_01v8 w=0.6 l=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ 0.15 of diode
xhu high_out enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off-state pull-up
xhn high high_out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xhp high high_out vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter

* low comparator
* low-threshold inputs keep the pair working at 0.55 V, with the tail near triode. The
* vctrl side carries the diode so that low_out falls below vlo.
xlt low_tail inref common vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5u tail
xl1 low_diode vctrl low_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion
xl2 low_out vlo low_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion
xld low_diode low_diode vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror diode
xlm low_out low_diode vdd vdd sky130_fd_pr__pfet_01v8 w=3.7 l=1 ad=1.073 as=1.073 pd=7.98 ps=7.98 $ 0.925 of diode

* low hysteresis and output
xls low_hyst low vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ hysteresis switch
xlh low_out low_diode low_hyst vdd sky130_fd_pr__pfet_01v8 w=0.6 l=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ 0.15 of diode
xlu low_out enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off-state pull-up
xln low low_out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xlp low low_out vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter

* wire loads
cw_common common vss 1.5f
cw_high_tail high_tail vss 1f
cw_high_out high_out vss 1.5f
cw_high_diode high_diode vss 1.5f
cw_high_hyst high_hyst vss 0.5f
cw_low_tail low_tail vss 1f
cw_low_out low_out vss 1.5f
cw_low_diode low_diode vss 1.5f
cw_low_hyst low_hyst vss 0.5f
.ends window_monitor
