.subckt good_cell a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
cw_y y vss 1f
.ends good_cell

.subckt good_pair a y vdd vss
xfirst a mid vdd vss good_cell
xsecond mid y vdd vss good_cell
.ends good_pair

.subckt bad_ideal_source a y vdd vss
xfirst a y vdd vss good_cell
vbias y 0 0.9
.ends bad_ideal_source

.subckt bad_plain_resistor a y vdd vss
xfirst a mid vdd vss good_cell
rseries mid y 1k
.ends bad_plain_resistor

.subckt bad_behavioural a y vdd vss
bdrive y vss v={v(vdd) - v(a)}
.ends bad_behavioural

.subckt bad_xspice a y vdd vss
adelay a y inverter
.ends bad_xspice

.subckt bad_multiplied a y vdd vss
xdouble a y vdd vss good_cell m=2
.ends bad_multiplied

.subckt bad_unknown_model a y vdd vss
xn y a vss vss nokit__nfet_01v8 w=0.42 l=0.15
.ends bad_unknown_model

.subckt bad_switch a y vdd vss
sgate y vss a vss ideal_switch
.ends bad_switch

.subckt bad_plain_capacitor a y vdd vss
xfirst a y vdd vss good_cell
c_internal y vss 2f
.ends bad_plain_capacitor

.subckt bad_controlled a y vdd vss
ebuffer y vss a vss 1
.ends bad_controlled

.subckt bad_standard_cell a y vdd vss
xinv a vss vss vdd vdd y sky130_fd_sc_hd__inv_1
.ends bad_standard_cell

.subckt bad_own_model a y vdd vss
.model fast_nmos nmos level=1
mfast y a vss vss fast_nmos w=1u l=0.15u
.ends bad_own_model

.subckt bad_inductor a y vdd vss
xfirst a mid vdd vss good_cell
lseries mid y 1n
.ends bad_inductor

.subckt bad_transconductor a y vdd vss
gpump y vss a vss 1m
.ends bad_transconductor
