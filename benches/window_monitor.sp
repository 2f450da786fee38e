window monitor trip points and power

vdd vdd 0 {vdd}
vmon_supply vdd mon_supply 0

* bias, with diode stand-ins for the pumps, pump buffer and v2i
xbias enable 0 0 ioff ip_a in_a ip_b in_b in_buf in_mon vmid vlo vhi vup vdown vdd vdd vdd vdd 0 bias
vmon_ref in_mon inref 0
xip_a ip_a ip_a vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
xip_b ip_b ip_b vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
xin_a in_a in_a 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
xin_b in_b in_b 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
xin_buf in_buf in_buf 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xioff ioff ioff 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* control line through the filter, pumps replaced by a slow ramp
* 5 mV/us keeps the comparator delay under 1 mV of trip error
vcp cp 0 pwl(0 0.4 2u 0.4 182u 1.3 362u 0.4)
xfilter cp vctrl 0 0 0 enable vmid vup vdown vdd 0 filter

xmonitor vctrl vlo vhi inref enable low high mon_supply 0 window_monitor
venable enable 0 pwl(0 0 0.5u 0 0.6u {vdd} 363u {vdd} 363.1u 0)

* logic input load
xlow_n low_in low 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlow_p low_in low vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhigh_n high_in high 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhigh_p high_in high vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_low low 0 5f
cw_high high 0 5f

.control
set num_threads=1
tran 10n 366u 0 20n
let half = 0.5*v(vdd)[0]

* trip points
meas tran vlo_rise find v(vctrl) when v(low)=$&half fall=1 from=2u to=182u
meas tran vhi_rise find v(vctrl) when v(high)=$&half rise=1 from=2u to=182u
meas tran vhi_fall find v(vctrl) when v(high)=$&half fall=1 from=182u to=362u
meas tran vlo_fall find v(vctrl) when v(low)=$&half rise=1 from=182u to=362u
meas tran vlo_level avg v(vlo) from=2u to=362u
meas tran vhi_level avg v(vhi) from=2u to=362u
let vlo_trip = (vlo_rise + vlo_fall)/2
let vhi_trip = (vhi_rise + vhi_fall)/2
let vlo_offset = 1000*(vlo_trip - vlo_level)
let vhi_offset = 1000*(vhi_trip - vhi_level)
let vlo_hyst = 1000*(vlo_rise - vlo_fall)
let vhi_hyst = 1000*(vhi_rise - vhi_fall)

* power, supply pin plus the reference current
meas tran supply_current avg i(vmon_supply) from=2u to=362u
meas tran ref_current avg i(vmon_ref) from=2u to=362u
let mon_power = 1e6*v(vdd)[0]*(supply_current + ref_current)

* disabled state
meas tran low_disabled find v(low) at=365.5u
meas tran high_disabled find v(high) at=365.5u
meas tran off_current find i(vmon_supply) at=365.5u
let mon_off_current = 1e9*off_current

echo "vlo_trip_v = $&vlo_trip"
echo "vlo_trip_rise_v = $&vlo_rise"
echo "vlo_trip_fall_v = $&vlo_fall"
echo "vhi_trip_v = $&vhi_trip"
echo "vhi_trip_rise_v = $&vhi_rise"
echo "vhi_trip_fall_v = $&vhi_fall"
echo "vlo_offset_mv = $&vlo_offset"
echo "vhi_offset_mv = $&vhi_offset"
echo "vlo_hyst_mv = $&vlo_hyst"
echo "vhi_hyst_mv = $&vhi_hyst"
echo "mon_power_uw = $&mon_power"
echo "low_disabled_v = $&low_disabled"
echo "high_disabled_v = $&high_disabled"
echo "mon_off_current_na = $&mon_off_current"
.endc

.end
