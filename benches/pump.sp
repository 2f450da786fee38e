pump bench: detectors, pumps and pump buffer into the loop filter

.param dly=0
.param cp_level=0.85
.param period=16n
.param t0=2n
.param code=31

vdd vdd 0 {vdd}

* pump current code, g = 16 g4 + 8 g3 + 4 g2 + 2 g1 + g0
vg0 g0 0 {vdd*(floor(code)-2*floor(code/2))}
vg1 g1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vg2 g2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vg3 g3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vg4 g4 0 {vdd*(floor(code/16)-2*floor(code/32))}

* supply ammeters
vi_pfd vdd vdd_pfd 0
vi_pump vdd vdd_pump 0
vi_buf vdd vdd_buf 0

* clock drivers, 62.5 MHz with the feedback moved by dly
* ref_n and fb_n are the complements, so cell B compares the falling edges half a period later.
vrefp refp_src 0 pulse(0 {vdd} {t0} 100p 100p {period/2-100p} {period})
vrefn refn_src 0 pulse({vdd} 0 {t0} 100p 100p {period/2-100p} {period})
vfbp fbp_src 0 pulse(0 {vdd} {t0+dly} 100p 100p {period/2-100p} {period})
vfbn fbn_src 0 pulse({vdd} 0 {t0+dly} 100p 100p {period/2-100p} {period})
rrefp refp_src refp_in 50
rrefn refn_src refn_in 50
rfbp fbp_src fbp_in 50
rfbn fbn_src fbn_in 50
xdrefp refp_in refp_drive vdd 0 drive
xdrefn refn_in ref_n vdd 0 drive
xdfbp fbp_in fbp_drive vdd 0 drive
xdfbn fbn_in fb_n vdd 0 drive

* input threshold ramps, zero unless ramp is set
.param ramp=0
vshift_ref ref_p refp_drive pwl(0 0 0.5n 0 2.5n {ramp*vdd} 4.5n 0)
vshift_fb fb_p fbp_drive pwl(0 0 0.5n 0 2.5n {ramp*vdd} 4.5n 0)

* hold releases both detectors together
vhold hold 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)

* detectors and pumps
xpfd_a ref_p fb_p hold up_a upb_a dn_a dnb_a vdd_pfd 0 pfd
xpfd_b ref_n fb_n hold up_b upb_b dn_b dnb_b vdd_pfd 0 pfd
xpump_a up_a upb_a dn_a dnb_a cp vbuf ip_a in_a g3 g4 vdd_pump 0 pump
xpump_b up_b upb_b dn_b dnb_b cp vbuf ip_b in_b g3 g4 vdd_pump 0 pump
xbuffer cp vbuf in_buf g3 g4 vdd_buf 0 pump_buffer

* bias, with diode stand-ins for the v2i and monitor references
xbias vdd 0 0 ioff ip_a in_a ip_b in_b in_buf in_mon vmid_bias vlo vhi vup vdown g0 g1 g2 vdd 0 bias
xioff ioff ioff 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmon in_mon in_mon 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* loop filter, with cp held by the bench
* the filter's hold switch stays open in the transients, because its release would leave vctrl
* relaxing into cp through the third pole for several ns. vmid follows cp, and the bias cell's
* own vmid is left on vmid_bias.
vhold_filter hold_filter 0 0
xfilter cp vctrl hold_filter 0 0 vdd vmid vup vdown vdd 0 filter
vvmid vmid 0 {cp_level}
vcp cp 0 {cp_level}

.subckt drive a y vdd vss
xn1 mid a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp1 mid a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn2 y mid vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp2 y mid vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
cw_mid mid vss 1f
.ends drive

* the charge of one period is a difference of two pulses of about 8 fC, and with the default
* tolerances the integral was off by up to 0.2 fC (7 ps) at ss and -40 C against 5 ps steps.
.options reltol=1e-4 trtol=1

.control
set num_threads=1

* detector input threshold, where the first inverter's output equals its input
* A DC sweep needs gmin stepping at every point here, so the inputs are ramped up and down
* over 2 ns each with the clocks held low, and the two crossings are averaged.
alterparam ramp = 1
alterparam t0 = 50e-9
reset
tran 10p 4.5n
meas tran ref_up find v(ref_p) when v(xpfd_a.ref_n)=v(ref_p) cross=1
meas tran ref_down find v(ref_p) when v(xpfd_a.ref_n)=v(ref_p) cross=2
meas tran fb_up find v(fb_p) when v(xpfd_a.fb_n)=v(fb_p) cross=1
meas tran fb_down find v(fb_p) when v(xpfd_a.fb_n)=v(fb_p) cross=2
let threshold_ref_v = (ref_up + ref_down)/2
let threshold_fb_v = (fb_up + fb_down)/2
echo "threshold_ref_v = $&threshold_ref_v"
echo "threshold_fb_v = $&threshold_fb_v"
alterparam ramp = 0
alterparam t0 = 2e-9

* headroom at both window ends at the top code, both detectors cleared
* every slice is alike, so slice 0 stands for all of them.
alterparam code = 31
foreach level 550 1150
  let volts = $level/1000
  alterparam cp_level = $&volts
  rusage time
  reset
  op
  let m_tail = abs(@m.xbuffer.xnt.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbuffer.xnt.msky130_fd_pr__nfet_01v8[vdsat])
  let m_input = abs(@m.xbuffer.xin1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xbuffer.xin1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let m_follow = abs(@m.xbuffer.xin2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xbuffer.xin2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let m_load = abs(@m.xbuffer.xpl2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xbuffer.xpl2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let m_source = abs(@m.xbuffer.xpo.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xbuffer.xpo.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let m_sink = abs(@m.xbuffer.xsink0.xno.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbuffer.xsink0.xno.msky130_fd_pr__nfet_01v8[vdsat])
  let margins = vector(6)
  let margins[0] = m_tail
  let margins[1] = m_input
  let margins[2] = m_follow
  let margins[3] = m_load
  let margins[4] = m_source
  let margins[5] = m_sink
  let buffer_margin = 1000*minimum(margins)
  let up_margin = 1000*(abs(@m.xpump_a.xslice0.xpsc.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xpump_a.xslice0.xpsc.msky130_fd_pr__pfet_01v8[vdsat]))
  let dn_margin = 1000*(abs(@m.xpump_a.xslice0.xnsc.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xpump_a.xslice0.xnsc.msky130_fd_pr__nfet_01v8[vdsat]))
  let buffer_error = 1000*(v(vbuf) - v(cp))
  echo "buffer_margin_mv_$level = $&buffer_margin"
  let f_buffer_tail_margin_mv = 1000*m_tail
  echo "buffer_tail_margin_mv_$level = $&f_buffer_tail_margin_mv"
  let f_buffer_input_margin_mv = 1000*m_input
  echo "buffer_input_margin_mv_$level = $&f_buffer_input_margin_mv"
  let f_buffer_follower_margin_mv = 1000*m_follow
  echo "buffer_follower_margin_mv_$level = $&f_buffer_follower_margin_mv"
  let f_buffer_load_margin_mv = 1000*m_load
  echo "buffer_load_margin_mv_$level = $&f_buffer_load_margin_mv"
  let f_buffer_source_margin_mv = 1000*m_source
  echo "buffer_source_margin_mv_$level = $&f_buffer_source_margin_mv"
  let f_buffer_sink_margin_mv = 1000*m_sink
  echo "buffer_sink_margin_mv_$level = $&f_buffer_sink_margin_mv"
  echo "buffer_error_mv_$level = $&buffer_error"
  echo "up_source_margin_mv_$level = $&up_margin"
  echo "dn_sink_margin_mv_$level = $&dn_margin"
end

* hold switch conduction, 10 mV from vmid to the pump node with hold asserted
let supply = v(vdd)
alterparam cp_level = 0.85
rusage time
reset
alter vvmid dc=0.86
alter vhold_filter dc=$&supply
op
let hold_kohm = 0.01/(-i(vvmid))/1000
let hold_nmos_kohm = 1/@m.xfilter.xmcn.msky130_fd_pr__nfet_01v8_lvt[gds]/1000
let hold_pmos_kohm = 1/@m.xfilter.xmcp.msky130_fd_pr__pfet_01v8_lvt[gds]/1000
echo "hold_switch_kohm = $&hold_kohm"
echo "hold_nmos_kohm = $&hold_nmos_kohm"
echo "hold_pmos_kohm = $&hold_pmos_kohm"
alter vvmid dc=0.85
alter vhold_filter dc=0

* figure names join their parts through these, because ngspice reads an underscore after a
* variable as part of its name
set tag_m = _m
set tag_p = _p
set tag_g = _g

* pump current of cell A at three levels of cp and each code
* each pulse of cell A lasts 4 ns, and its current is averaged over its second half, after the
* switching transient. code 7 gives I_unit and is run at mid-window only.
alterparam t0 = 2e-9
foreach code 7 0 15 31
  alterparam code = $code
  if $code = 7
    set levels = ( 850 )
  else
    set levels = ( 550 850 1150 )
  end
  foreach level $levels
    let volts = $level/1000
    alterparam cp_level = $&volts
    alterparam t0 = 2e-9
    alterparam dly = 4e-9
    rusage time
    reset
    tran 20p 6n
    meas tran q_up integ i(vcp) from=4n to=5.5n
    let icp = q_up/1.5e-9*1e6
    echo "icp_up_ua_$level$tag_g$code = $&icp"
    alterparam t0 = 6e-9
    alterparam dly = -4e-9
    rusage time
    reset
    tran 20p 6n
    meas tran q_dn integ i(vcp) from=4n to=5.5n
    let icp = -q_dn/1.5e-9*1e6
    echo "icp_dn_ua_$level$tag_g$code = $&icp"
  end
end

* net charge of each cell over one reference period against phase error
* cell A fires at 2 ns and cell B at 10 ns, both from the reset state left by hold. The
* window ends come first, and the last run (top code, mid-window, zero phase) also gives the
* pulse timing and the supply power.
alterparam t0 = 2e-9
foreach code 0 15 31
  alterparam code = $code
  foreach level 550 1150 850
    let volts = $level/1000
    alterparam cp_level = $&volts
    foreach skew 5
      let seconds = -$skew*1e-12
      alterparam dly = $&seconds
      rusage time
      reset
      tran 50p 18n
      meas tran q_a integ i(vcp) from=1.5n to=9.5n
      meas tran q_b integ i(vcp) from=9.5n to=17.5n
      let charge_a = q_a*1e15
      let charge_b = q_b*1e15
      echo "charge_a_fc_$level$tag_m$skew$tag_g$code = $&charge_a"
      echo "charge_b_fc_$level$tag_m$skew$tag_g$code = $&charge_b"
    end
    foreach skew 5 0
      let seconds = $skew*1e-12
      alterparam dly = $&seconds
      rusage time
      reset
      tran 50p 18n
      meas tran q_a integ i(vcp) from=1.5n to=9.5n
      meas tran q_b integ i(vcp) from=9.5n to=17.5n
      let charge_a = q_a*1e15
      let charge_b = q_b*1e15
      echo "charge_a_fc_$level$tag_p$skew$tag_g$code = $&charge_a"
      echo "charge_b_fc_$level$tag_p$skew$tag_g$code = $&charge_b"
    end
  end
end

* detector pulses at zero phase, at half the supply
* their overlap is the reset pulse that the pumps see.
let half = v(vdd)[0]/2
meas tran up_a_rise when v(up_a)=$&half rise=1
meas tran up_a_fall when v(up_a)=$&half fall=1
meas tran dn_a_rise when v(dn_a)=$&half rise=1
meas tran dn_a_fall when v(dn_a)=$&half fall=1
meas tran up_b_rise when v(up_b)=$&half rise=1
meas tran up_b_fall when v(up_b)=$&half fall=1
meas tran dn_b_rise when v(dn_b)=$&half rise=1
meas tran dn_b_fall when v(dn_b)=$&half fall=1
let up_a_rise_ps = up_a_rise*1e12
echo "up_a_rise_ps = $&up_a_rise_ps"
let up_a_fall_ps = up_a_fall*1e12
echo "up_a_fall_ps = $&up_a_fall_ps"
let dn_a_rise_ps = dn_a_rise*1e12
echo "dn_a_rise_ps = $&dn_a_rise_ps"
let dn_a_fall_ps = dn_a_fall*1e12
echo "dn_a_fall_ps = $&dn_a_fall_ps"
let up_b_rise_ps = up_b_rise*1e12
echo "up_b_rise_ps = $&up_b_rise_ps"
let up_b_fall_ps = up_b_fall*1e12
echo "up_b_fall_ps = $&up_b_fall_ps"
let dn_b_rise_ps = dn_b_rise*1e12
echo "dn_b_rise_ps = $&dn_b_rise_ps"
let dn_b_fall_ps = dn_b_fall*1e12
echo "dn_b_fall_ps = $&dn_b_fall_ps"

* output switch gates of one slice of cell A, widths at half the supply and 20 to 80 % edges
let low = 0.2*v(vdd)[0]
let high = 0.8*v(vdd)[0]
meas tran po_fall when v(xpump_a.xslice0.po)=$&half fall=1
meas tran po_rise when v(xpump_a.xslice0.po)=$&half rise=1
meas tran no_rise when v(xpump_a.xslice0.no)=$&half rise=1
meas tran no_fall when v(xpump_a.xslice0.no)=$&half fall=1
let f_switch_width_up_ps = (po_rise-po_fall)*1e12
echo "switch_width_up_ps = $&f_switch_width_up_ps"
let f_switch_width_dn_ps = (no_fall-no_rise)*1e12
echo "switch_width_dn_ps = $&f_switch_width_dn_ps"
meas tran po_fall_start when v(xpump_a.xslice0.po)=$&high fall=1
meas tran po_fall_end when v(xpump_a.xslice0.po)=$&low fall=1
meas tran po_rise_start when v(xpump_a.xslice0.po)=$&low rise=1
meas tran po_rise_end when v(xpump_a.xslice0.po)=$&high rise=1
meas tran no_rise_start when v(xpump_a.xslice0.no)=$&low rise=1
meas tran no_rise_end when v(xpump_a.xslice0.no)=$&high rise=1
meas tran no_fall_start when v(xpump_a.xslice0.no)=$&high fall=1
meas tran no_fall_end when v(xpump_a.xslice0.no)=$&low fall=1
let f_edge_up_on_ps = (po_fall_end-po_fall_start)*1e12
echo "edge_up_on_ps = $&f_edge_up_on_ps"
let f_edge_up_off_ps = (po_rise_end-po_rise_start)*1e12
echo "edge_up_off_ps = $&f_edge_up_off_ps"
let f_edge_dn_on_ps = (no_rise_end-no_rise_start)*1e12
echo "edge_dn_on_ps = $&f_edge_dn_on_ps"
let f_edge_dn_off_ps = (no_fall_end-no_fall_start)*1e12
echo "edge_dn_off_ps = $&f_edge_dn_off_ps"

* supply power over the period, both cells
meas tran i_pfd avg i(vi_pfd) from=1.5n to=17.5n
meas tran i_pump avg i(vi_pump) from=1.5n to=17.5n
meas tran i_buf avg i(vi_buf) from=1.5n to=17.5n
let supply = v(vdd)[0]
let f_p_pfd_uw = i_pfd*supply*1e6
echo "p_pfd_uw = $&f_p_pfd_uw"
let f_p_pump_uw = i_pump*supply*1e6
echo "p_pump_uw = $&f_p_pump_uw"
let f_p_buffer_uw = i_buf*supply*1e6
echo "p_buffer_uw = $&f_p_buffer_uw"

rusage time
.endc
.end
