Bazlo divider and output buffer block bench

.param fin=1e9
.param rat0=0
.param rat1=1
.param trel={2.5/fin}
.param toff=1
.param bufamp=1
.param toffbuf=1

* supplies, one per block for power
vdd vdd 0 {vdd}
vdiv vdd_div 0 {vdd}
vbuf vdd_buf 0 {vdd}

* ring stand-in
* A sine through 2 kohm has a 20-80 % edge of 205 ps at 1 GHz, the slow end of the ring stages.
vo1 src1 0 sin({vdd/2} {vdd/2} {fin})
ro1 src1 o1 2k
vo2 src2 0 sin({vdd/2} {bufamp*vdd/2} {fin} {1/(3*fin)})
ro2 src2 o2 2k

* controls
* the reset is released on a falling o1 crossing, half an input cycle away from the rising
* o1 edges that clock its release flops.
vrst rst 0 pwl(0 {vdd} {trel} {vdd} {trel+50p} 0)
ven enable 0 pwl(0 {vdd} {toff} {vdd} {toff+50p} 0)
venbuf enable_buf 0 pwl(0 {vdd} {toffbuf} {vdd} {toffbuf+50p} 0)
vrat0 ratio0 0 {rat0*vdd}
vrat1 ratio1 0 {rat1*vdd}

* blocks
xdiv o1 ratio0 ratio1 rst enable fb_p fb_n fb_clk fb_fast vdd_div 0 divider
xbuf o2 enable_buf clk_p clk_n vdd_buf 0 out_buffer

* detector loads, held clear
xpfd_a ref_a fb_p vdd up_a upb_a dn_a dnb_a vdd 0 pfd
xpfd_b ref_b fb_n vdd up_b upb_b dn_b dnb_b vdd 0 pfd
vref_a ref_a 0 0
vref_b ref_b 0 0

* logic loads
cfb_clk fb_clk 0 10f
xload_fb fb_clk 0 0 0 vdd vdd q_fb sky130_fd_sc_hd__dfxtp_1
cfb_fast fb_fast 0 10f
xload_fast fb_fast 0 0 0 vdd vdd q_fast sky130_fd_sc_hd__dfxtp_1

* serializer load
cwire_p clk_p 0 50f
cwire_n clk_n 0 50f
xload_p1 clk_p 0 0 0 vdd vdd q_p1 sky130_fd_sc_hd__dfxtp_1
xload_p2 clk_p 0 0 0 vdd vdd q_p2 sky130_fd_sc_hd__dfxtp_1
xload_p3 clk_p 0 0 0 vdd vdd q_p3 sky130_fd_sc_hd__dfxtp_1
xload_p4 clk_p 0 0 0 vdd vdd q_p4 sky130_fd_sc_hd__dfxtp_1
xload_n1 clk_n 0 0 0 vdd vdd q_n1 sky130_fd_sc_hd__dfxtp_1
xload_n2 clk_n 0 0 0 vdd vdd q_n2 sky130_fd_sc_hd__dfxtp_1
xload_n3 clk_n 0 0 0 vdd vdd q_n3 sky130_fd_sc_hd__dfxtp_1
xload_n4 clk_n 0 0 0 vdd vdd q_n4 sky130_fd_sc_hd__dfxtp_1

.options reltol=1e-4

.control
set num_threads=1
set failed = 0

* output buffer for ten cycles, divide by 16 at 1 GHz, then enable low
let fin = 1e9
let tin = 1/fin
let trel = 2.5*tin
let toff = trel + 20.5*tin
let tstop = toff + 2.5*tin
let tmax = tin/50
alterparam fin = $&fin
alterparam rat0 = 0
alterparam rat1 = 1
alterparam toff = $&toff
let toffbuf = 10*tin
alterparam toffbuf = $&toffbuf
alterparam bufamp = 1
reset
tran $&tmax $&tstop
let vdd_v = v(vdd)[0]
let vmid = vdd_v/2

let r1 = -1
let f1 = -1
let r2 = -1
let n1 = -1
let n2 = -1
meas tran r1 when v(fb_p)=$&vmid rise=1
meas tran f1 when v(fb_p)=$&vmid fall=1
meas tran r2 when v(fb_p)=$&vmid rise=2
meas tran n1 when v(fb_n)=$&vmid fall=1
meas tran n2 when v(fb_n)=$&vmid rise=1
if (r1 < 0) | (f1 < 0) | (r2 < 0) | (n1 < 0) | (n2 < 0)
  echo "error: feedback edges missing at 1 GHz, divide by 16"
  set failed = 1
  let r2 = r1 + 1
end
let period = r2 - r1
if abs(period - 16*tin) > 0.01*tin
  echo "error: divide by 16 period differs from 16 input cycles"
  set failed = 1
end
let fb_period_ns_16 = period*1e9
* the first rising edge after reset comes a few ps late, so the duty and the fb_n offset are
* taken from the low phase that follows and the ideal period.
let fb_duty_pct = 100*(1 - (r2 - f1)/(16*tin))
let fb_skew_ps = 1e12*max(abs(n1 - r1), abs(n2 - f1))
let fb_n_rise_offset_ps = 1e12*(n2 - r2 + 8*tin)
let first_fb_edge_ns = (r1 - trel)*1e9

* 20-80 % rise of the settled edges into the detector inputs
let v20 = 0.2*vdd_v
let v80 = 0.8*vdd_v
let p20 = -1
let p80 = -1
let n20 = -1
let n80 = -1
meas tran p20 when v(fb_p)=$&v20 rise=2
meas tran p80 when v(fb_p)=$&v80 rise=2
meas tran n20 when v(fb_n)=$&v20 rise=1
meas tran n80 when v(fb_n)=$&v80 rise=1
if (p20 < 0) | (p80 < p20) | (n20 < 0) | (n80 < n20)
  echo "error: feedback rising edges not measured"
  set failed = 1
end
let fb_p_rise_ps = 1e12*(p80 - p20)
let fb_n_rise_ps = 1e12*(n80 - n20)
let first_fb_edge_cycles = (r1 - trel)/tin

* fb_fast, one rising edge every eight input cycles
let s1 = -1
let s2 = -1
let s20 = -1
let s80 = -1
meas tran s1 when v(fb_fast)=$&vmid rise=1 from=$&r1
meas tran s2 when v(fb_fast)=$&vmid rise=2 from=$&r1
let next = s1 + tin
meas tran s20 when v(fb_fast)=$&v20 rise=1 from=$&next
meas tran s80 when v(fb_fast)=$&v80 rise=1 from=$&next
if (s1 < 0) | (s2 < 0) | (s20 < 0) | (s80 < s20)
  echo "error: fb_fast edges missing at 1 GHz, divide by 16"
  set failed = 1
  let s2 = s1 + 1
end
if abs(s2 - s1 - 8*tin) > 0.05*tin
  echo "error: fb_fast period differs from 8 input cycles"
  set failed = 1
end
let fb_fast_period_ns = 1e9*(s2 - s1)
let fb_fast_rise_ps = 1e12*(s80 - s20)

let idiv = 1
let ibuf = 1
let qin_div = 0
let qin_buf = 0
meas tran idiv avg i(vdiv) from=$&r1 to=$&r2
let from = 4*tin
let to = 9*tin
meas tran ibuf avg i(vbuf) from=$&from to=$&to
let trise_from = (floor(r1/tin) + 0.75)*tin
let trise_to = trise_from + tin/2
meas tran qin_div integ i(vo1) from=$&trise_from to=$&trise_to
let trise_from = trise_from + tin/3
let trise_to = trise_to + tin/3
meas tran qin_buf integ i(vo2) from=$&trise_from to=$&trise_to
if (idiv > 0) | (ibuf > 0) | (qin_div = 0) | (qin_buf = 0)
  echo "error: supply or input current not measured"
  set failed = 1
end
let div_power_mw = -idiv*vdd_v*1e3
let buf_power_mw = -ibuf*vdd_v*1e3
let div_input_ff = abs(qin_div)/vdd_v*1e15
let buf_input_ff = abs(qin_buf)/vdd_v*1e15

let c1 = -1
let c2 = -1
let c3 = -1
let k1 = -1
let k2 = -1
let from = 5*tin
meas tran c1 when v(clk_p)=$&vmid rise=1 from=$&from
meas tran c2 when v(clk_p)=$&vmid fall=1 from=$&c1
meas tran c3 when v(clk_p)=$&vmid rise=1 from=$&c2
let early = c1 - tin/4
meas tran k1 when v(clk_n)=$&vmid fall=1 from=$&early
let early = c2 - tin/4
meas tran k2 when v(clk_n)=$&vmid rise=1 from=$&early
if (c1 < 0) | (c2 < 0) | (c3 < 0) | (k1 < 0) | (k2 < 0)
  echo "error: output buffer edges missing"
  set failed = 1
  let c3 = c1 + 1
end
let clk_duty_pct = 100*(c2 - c1)/(c3 - c1)
let clk_skew_ps = 1e12*max(abs(k1 - c1), abs(k2 - c2))

let offend = toff + 2*tin
let vfb_clk_off = 10
let vclk_p_off = 10
let vclk_n_off = 10
let vfb_p_off = 10
meas tran vfb_clk_off max v(fb_clk) from=$&offend to=$&tstop
let offbuf = toffbuf + 2*tin
meas tran vclk_p_off max v(clk_p) from=$&offbuf to=$&tstop
meas tran vclk_n_off max v(clk_n) from=$&offbuf to=$&tstop
meas tran vfb_p_off max v(fb_p) from=$&offend to=$&tstop
let enable_off_mv = 1e3*max(max(vfb_clk_off, vclk_p_off), max(vclk_n_off, vfb_p_off))
if enable_off_mv > 100
  echo "error: outputs not held low with enable low"
  set failed = 1
end

echo "fb_period_ns_16 = $&fb_period_ns_16"
echo "fb_duty_pct = $&fb_duty_pct"
echo "fb_skew_ps = $&fb_skew_ps"
echo "fb_n_rise_offset_ps = $&fb_n_rise_offset_ps"
echo "first_fb_edge_ns = $&first_fb_edge_ns"
echo "fb_p_rise_ps = $&fb_p_rise_ps"
echo "fb_n_rise_ps = $&fb_n_rise_ps"
echo "first_fb_edge_cycles = $&first_fb_edge_cycles"
echo "fb_fast_period_ns = $&fb_fast_period_ns"
echo "fb_fast_rise_ps = $&fb_fast_rise_ps"
echo "div_power_mw = $&div_power_mw"
echo "buf_power_mw = $&buf_power_mw"
echo "div_input_ff = $&div_input_ff"
echo "buf_input_ff = $&buf_input_ff"
echo "clk_duty_pct = $&clk_duty_pct"
echo "clk_skew_ps = $&clk_skew_ps"
echo "enable_off_mv = $&enable_off_mv"

* every ratio from the bottom of the ring to past its top
* the ring tops out near 1.85 GHz at ff and -40 C, so 2.6 GHz leaves margin at every corner.
* each step is written out, and divider_figures.py counts the input edges in every fb_p, fb_n
* and fb_fast period and half period of three whole fb_p periods after the first fb_p edge.
set wr_singlescale
set wr_vecnames
foreach ratio 12 14 16
  foreach tenths 5 16 22 26
    let fin = $tenths*1e8
    let tin = 1/fin
    let tstop = (4*$ratio + 6)*tin
    let tmax = tin/30
    alterparam fin = $&fin
    alterparam rat0 = 0
    alterparam rat1 = 0
    if $ratio = 14
      alterparam rat0 = 1
    end
    if $ratio = 16
      alterparam rat1 = 1
    end
    alterparam toff = 1
    alterparam bufamp = 0
    let toffbuf = tin
    alterparam toffbuf = $&toffbuf
    reset
    tran $&tmax $&tstop
    wrdata divider_count_{$ratio}_{$tenths}.txt v(o1) v(fb_p) v(fb_n) v(fb_fast)
  end
end

* results of earlier runs are lost with their plots, so the flag is a shell variable
if $failed = 1
  echo "divider bench failed"
  quit 1
end
echo "divide_ok = 1"
quit 0
.endc

.end
