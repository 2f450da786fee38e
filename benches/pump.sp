pump bench: detectors, pumps and pump buffer into the loop filter

.param dly=0
.param cp_level=0.85
.param period=16n
.param t0=2n

vdd vdd 0 {vdd}

* supply ammeters
vi_pfd vdd vdd_pfd 0
vi_pump vdd vdd_pump 0
vi_buf vdd vdd_buf 0

* clock drivers, 62.5 MHz with the feedback moved by dly
vrefp refp_src 0 pulse(0 {vdd} {t0} 100p 100p {period/2-100p} {period})
vrefn refn_src 0 pulse(0 {vdd} {t0+period/2} 100p 100p {period/2-100p} {period})
vfbp fbp_src 0 pulse(0 {vdd} {t0+dly} 100p 100p {period/2-100p} {period})
vfbn fbn_src 0 pulse(0 {vdd} {t0+period/2+dly} 100p 100p {period/2-100p} {period})
rrefp refp_src refp_in 50
rrefn refn_src refn_in 50
rfbp fbp_src fbp_in 50
rfbn fbn_src fbn_in 50
xdrefp refp_in ref_p vdd 0 drive
xdrefn refn_in ref_n vdd 0 drive
xdfbp fbp_in fb_p vdd 0 drive
xdfbn fbn_in fb_n vdd 0 drive

* hold releases both detectors together
vhold hold 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)

* detectors and pumps
xpfd_a ref_p fb_p hold up_a upb_a dn_a dnb_a vdd_pfd 0 pfd
xpfd_b ref_n fb_n hold up_b upb_b dn_b dnb_b vdd_pfd 0 pfd
xpump_a up_a upb_a dn_a dnb_a cp vbuf ip_a in_a vdd_pump 0 pump
xpump_b up_b upb_b dn_b dnb_b cp vbuf ip_b in_b vdd_pump 0 pump
xbuffer cp vbuf in_buf vdd_buf 0 pump_buffer

* bias, with diode stand-ins for the v2i and monitor references
xbias vdd 0 ioff ip_a in_a ip_b in_b in_buf in_mon vmid_bias vlo vhi vdd 0 bias
xioff ioff ioff 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmon in_mon in_mon 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* loop filter, with cp held by the bench
xfilter cp vctrl hold vmid vdd 0 filter
* The hold switch ties vctrl to vmid before release, and vctrl then relaxes through the third
* pole resistor into cp. vmid follows cp so this current stays out of the pump figures, and
* the bias cell's own vmid is left on vmid_bias.
vvmid vmid 0 {cp_level}
vcp cp 0 {cp_level}

.subckt drive a y vdd vss
xn1 mid a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp1 mid a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn2 y mid vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp2 y mid vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
cw_mid mid vss 1f
cw_y y vss 5f
.ends drive

.control
set num_threads=1

* pump current of cell A at three levels of cp
* Each pulse of cell A lasts 6 ns, and its current is averaged over the middle, after the
* switching transient. Cell B sees no edge before the run ends.
foreach level 500 850 1200
  let volts = $level/1000
  alterparam cp_level = $&volts
  alterparam t0 = 2e-9
  alterparam dly = 6e-9
  reset
  tran 20p 8n
  meas tran q_up integ i(vcp) from=5n to=7.5n
  let icp = q_up/2.5e-9*1e6
  echo "icp_up_ua_$level = $&icp"
  alterparam t0 = 8e-9
  alterparam dly = -6e-9
  reset
  tran 20p 8n
  meas tran q_dn integ i(vcp) from=5n to=7.5n
  let icp = -q_dn/2.5e-9*1e6
  echo "icp_dn_ua_$level = $&icp"
end

* net charge of one reference cycle against phase error
* Cell A fires at 2 ns and cell B at 10 ns, both from the reset state left by hold.
alterparam cp_level = 0.85
alterparam t0 = 2e-9
foreach skew -20 -10 10 20 0
  let seconds = $skew*1e-12
  alterparam dly = $&seconds
  reset
  tran 10p 18n
  meas tran q_net integ i(vcp) from=1.5n to=17.5n
  let charge = q_net*1e15
  set charge_$skew = "$&charge"
end

* reset pulse, output alignment and supply power, aligned edges
meas tran reset_width trig v(up_a) val=0.9 rise=1 targ v(up_a) val=0.9 fall=1
meas tran skew_up trig v(up_a) val=0.9 rise=1 targ v(upb_a) val=0.9 fall=1
meas tran skew_dn trig v(dn_a) val=0.9 rise=1 targ v(dnb_a) val=0.9 fall=1
meas tran i_pfd avg i(vi_pfd) from=1.5n to=17.5n
meas tran i_pump avg i(vi_pump) from=1.5n to=17.5n
meas tran i_buf avg i(vi_buf) from=1.5n to=17.5n
let supply = v(vdd)[0]
let reset_pulse_ps = reset_width*1e12
let skew_up_ps = skew_up*1e12
let skew_dn_ps = skew_dn*1e12
let p_pfd_uw = i_pfd*supply*1e6
let p_pump_uw = i_pump*supply*1e6
let p_buffer_uw = i_buf*supply*1e6
echo "reset_pulse_ps = $&reset_pulse_ps"
echo "skew_up_ps = $&skew_up_ps"
echo "skew_dn_ps = $&skew_dn_ps"
echo "p_pfd_uw = $&p_pfd_uw"
echo "p_pump_uw = $&p_pump_uw"
echo "p_buffer_uw = $&p_buffer_uw"

* dead zone: slope, static phase offset and linearity over +-20 ps
let charge = vector(5)
let charge[0] = $charge_-20
let charge[1] = $charge_-10
let charge[2] = $charge_0
let charge[3] = $charge_10
let charge[4] = $charge_20
let slope = (charge[4]-charge[0])/40
let qnet_fc = charge[2]
let spo_ps = -qnet_fc/slope
let line = charge[0] + slope*vector(5)*10
let lin_err_pct = 100*maximum(abs(charge-line))/(charge[4]-charge[0])
let monotonic = 1
let steps = vector(4)
let steps[0] = charge[1]-charge[0]
let steps[1] = charge[2]-charge[1]
let steps[2] = charge[3]-charge[2]
let steps[3] = charge[4]-charge[3]
let step_min = minimum(steps)
if step_min <= 0
  let monotonic = 0
end
echo "qnet_fc = $&qnet_fc"
echo "qnet_fc_m20 = $charge_-20"
echo "qnet_fc_m10 = $charge_-10"
echo "qnet_fc_p10 = $charge_10"
echo "qnet_fc_p20 = $charge_20"
echo "qnet_slope_fc_per_ps = $&slope"
echo "spo_ps = $&spo_ps"
echo "deadzone_lin_err_pct = $&lin_err_pct"
echo "deadzone_monotonic = $&monotonic"
.endc
.end
