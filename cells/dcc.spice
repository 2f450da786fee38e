.subckt dcc ref_in ref_clk ref_p ref_n vdd vss

* receiver
xrx1n rx_inv ref_in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small pad load
xrx1p rx_inv ref_in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice n for mobility
xrx2n rx rx_inv vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives edge stage
xrx2p rx rx_inv vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice n for mobility
xclkn ref_clk rx_inv vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 30 ff logic load
xclkp ref_clk rx_inv vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice n for mobility

* floor reference
* the current is the vgs of xfr1 over xfrr, so it falls where the devices are fast and the resistor is low.
* a current from (vdd - vgs)/r rose 1.5 times from ss to ff at -40 c and narrowed the trim range there.
xfrr fref_a vss vss sky130_fd_pr__res_high_po w=0.35 l=150 $ about 170k, 3.5 ua at tt
xfr1 fref_b fref_a vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ near threshold at 3.5 ua
xfr2 fref_c fref_b fref_a vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt, wide, so fref_b stays under vdd at ss, -40 c
xfp1 fref_c fref_c vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt and wide, so xfr2 keeps its drain voltage at ss, -40 c
xfp2 fref_b fref_c vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one to one
xfcc vdd fref_c vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 30 ff, steadies the loop

* start-up
* st pulls the mirror gate down until xfr1 conducts. it needs no enable, so ref_clk and the edge
* stage are biased from the first reference cycle.
xsu1 fref_st vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, sub-ua
xsu2 fref_st fref_a vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice xfr1, overpowers the pull-up
xsu3 fref_c fref_st vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, so the kick leaves the mirror gate above fref_a

* bias for the tail, floors and integrator
xfp3 nbias fref_c vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ three units, about 10 ua
xnb1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, low overdrive for headroom
xnb2 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit

* trim reference at five ninths of vdd
xrvt vdd vref vss sky130_fd_pr__res_high_po w=0.35 l=73 $ 80k
xrvb vref vss vss sky130_fd_pr__res_high_po w=0.35 l=92 $ 100k

* trim pair
xtt1 trim_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, eight for a fast edge at the rails
xtt2 trim_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
xtt3 trim_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
xtt4 trim_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
xtt5 trim_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
xtt6 trim_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
xtt7 trim_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
xtt8 trim_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
xrtu trim_tail trim_su vss sky130_fd_pr__res_high_po w=0.35 l=4.5 $ widens the linear range, short enough to steer the whole tail
xrtd trim_tail trim_sd vss sky130_fd_pr__res_high_po w=0.35 l=4.5 $ widens the linear range, short enough to steer the whole tail
xtu trim_up vtrim trim_su vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched pair
xtd trim_dp vref trim_sd vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched pair

* up and down trim mirrors
xpu1 trim_up trim_up vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ low vsg for pair headroom
xpu2 stage_p trim_up vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ low vsg for pair headroom
xpd1 trim_dp trim_dp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ low vsg for pair headroom
xpd2 trim_dn trim_dp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ low vsg for pair headroom
xnd1 trim_dn trim_dn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two units
xnd2 stage_n trim_dn vss vss sky130_fd_pr__nfet_01v8 w=5.2 l=1 ad=1.508 as=1.508 pd=11.38 ps=11.38 $ 1.3 times, balances the two stages at zero trim

* floor currents
xpmin stage_p fref_c vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 1.5 units, the floor edge passes in 6.4 ns at ss, -40 c
xnmin stage_n nbias vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ floor edge as long as the p one at ss, -40 c

* starved edge stage
xsp ramp rx stage_p vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch only
xsn ramp rx stage_n vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ switch only
* the ramp load is a pfet gate over its own well held at vss, which stays in accumulation over
* the whole swing. a mim load adds the cap corner to the current's spread, and at ss, -40 c the
* floor edge then missed reference edges.
xcra vss ramp vss vss sky130_fd_pr__pfet_01v8 w=4 l=1.4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5.6 um2 of gate, about 45 ff
xshn sharp ramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small crowbar
xshp sharp ramp vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ threshold near mid-supply

* phase split
xpgn sharp vdd p1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches one inverter
xpgp sharp vss p1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ matches one inverter
xn1n n1 sharp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ l sets delay equal to pass gate path
xn1p n1 sharp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n for mobility
xp2n p2 p1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ split
xp2p p2 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice n for mobility
xn2n n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ split
xn2p n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice n for mobility

* edge alignment
xxpn p2 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as strong as the split
xxpp p2 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as strong as the split
xxnn n2 p2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as strong as the split
xxnp n2 p2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as strong as the split

* drivers
xdpn ref_p p2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pfd input and wire
xdpp ref_p p2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice n for mobility
xdnn ref_n n2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pfd input and wire
xdnp ref_n n2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice n for mobility

* duty sense
xrsp ref_p sense_p vss sky130_fd_pr__res_high_po w=0.35 l=92 $ 100k
xrsn ref_n sense_n vss sky130_fd_pr__res_high_po w=0.35 l=92 $ 100k
xcsp sense_p vss sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1 $ 40 ns with 100k
xcsn sense_n vss sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1 $ 40 ns with 100k

* integrator
xot ota_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 1 ua
xrop ota_tail ota_sp vss sky130_fd_pr__res_high_po w=0.35 l=180 $ lowers gm, widens range
xron ota_tail ota_sn vss sky130_fd_pr__res_high_po w=0.35 l=180 $ lowers gm, widens range
xoip ota_mirror sense_p ota_sp vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ large for offset
xoin vtrim sense_n ota_sn vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ large for offset
xrlp vdd ota_lp vss sky130_fd_pr__res_high_po w=0.35 l=180 $ load degeneration
xrln vdd ota_ln vss sky130_fd_pr__res_high_po w=0.35 l=180 $ load degeneration
xolp ota_mirror ota_mirror ota_lp vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ large for offset
xoln vtrim ota_mirror ota_ln vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ large for offset

* splitting the integrating capacitor five to four between vdd and vss starts vtrim at vref
* during the supply ramp, so the corrector powers up with zero correction.
xcit vdd vtrim sky130_fd_pr__cap_mim_m3_1 w=14.4 l=14.4 $ 0.42 pf
xcib vtrim vss sky130_fd_pr__cap_mim_m3_1 w=12.9 l=12.9 $ 0.33 pf

* wire loads
cw_rx_inv rx_inv vss 1f
cw_rx rx vss 1f
cw_nbias nbias vss 3f
cw_fref_a fref_a vss 1f
cw_fref_b fref_b vss 1f
cw_fref_c fref_c vss 2f
cw_fref_st fref_st vss 0.5f
cw_vref vref vss 1f
cw_trim_tail trim_tail vss 1f
cw_trim_su trim_su vss 0.5f
cw_trim_sd trim_sd vss 0.5f
cw_trim_up trim_up vss 1f
cw_trim_dp trim_dp vss 1f
cw_trim_dn trim_dn vss 1f
cw_stage_p stage_p vss 1f
cw_stage_n stage_n vss 1f
cw_ramp ramp vss 1f
cw_sharp sharp vss 1f
cw_p1 p1 vss 0.5f
cw_n1 n1 vss 0.5f
cw_p2 p2 vss 1f
cw_n2 n2 vss 1f
cw_sense_p sense_p vss 1f
cw_sense_n sense_n vss 1f
cw_ota_tail ota_tail vss 0.5f
cw_ota_sp ota_sp vss 0.5f
cw_ota_sn ota_sn vss 0.5f
cw_ota_lp ota_lp vss 0.5f
cw_ota_ln ota_ln vss 0.5f
cw_ota_mirror ota_mirror vss 1f
cw_vtrim vtrim vss 2f
cw_ref_p ref_p vss 15f $ to both detectors
cw_ref_n ref_n vss 15f $ to both detectors
cw_ref_clk ref_clk vss 20f $ to the control logic
.ends dcc
