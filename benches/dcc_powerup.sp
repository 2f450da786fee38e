dcc power-up and reference restarts with the bias disabled, ref_clk from the first reference cycle
.param period=16n
.param edge=300p
.param ramp=200n

* reference stopped low and then high, each time long enough for the trim to reach a rail
.param low_from=25.6 low_to=119.6 high_from=135 high_to=229.5

* supply ramp and pad
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vclk clk 0 pulse(0 {vdd} 0 {edge} {edge} {0.5*period-edge} {period})
vrun run 0 pwl(0 1 {low_from*period} 1 {low_from*period+0.1n} 0 {low_to*period} 0 {low_to*period+0.1n} 1
+ {high_from*period+2n} 1 {high_from*period+2.1n} 0 {high_to*period-2n} 0 {high_to*period-1.9n} 1)
vhold hold 0 pwl(0 0 {high_from*period} 0 {high_from*period+edge} {vdd} {high_to*period} {vdd} {high_to*period+edge} 0)
bsrc src 0 v = max(v(clk)*v(run), v(hold))
rsrc src ref_in 50
cpad ref_in 0 2p

* the same restarts with 40 % and 60 % in; their low stop ends at 119.8 periods, after the 60 % fall,
* so no runt pulse reaches the pad
vclk40 clk40 0 pulse(0 {vdd} 0 {edge} {edge} {0.4*period-edge} {period})
vclk60 clk60 0 pulse(0 {vdd} 0 {edge} {edge} {0.6*period-edge} {period})
vrun2 run2 0 pwl(0 1 {low_from*period} 1 {low_from*period+0.1n} 0 {119.8*period} 0 {119.8*period+0.1n} 1)
bsrc40 src40 0 v = max(v(clk40)*v(run2)*v(run), v(hold))
bsrc60 src60 0 v = max(v(clk60)*v(run2)*v(run), v(hold))
rsrc40 src40 ref_in40 50
rsrc60 src60 ref_in60 50
cpad40 ref_in40 0 2p
cpad60 ref_in60 0 2p

xdcc ref_in ref_clk ref_p ref_n vdd 0 dcc
xdcc40 ref_in40 ref_clk40 ref_p40 ref_n40 vdd 0 dcc
xdcc60 ref_in60 ref_clk60 ref_p60 ref_n60 vdd 0 dcc

* bias held off
xbias 0 0 ref_clk ioff ip_a in_a ip_b in_b in_buf in_mon vmid vlo vhi vup vdown 0 0 0 vdd 0 bias
xioff ioff ioff 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xip_a ip_a ip_a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xip_b ip_b ip_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin_a in_a in_a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin_b in_b in_b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin_buf in_buf in_buf 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin_mon in_mon in_mon 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_vmid vmid 0 50f
cw_vlo vlo 0 50f
cw_vhi vhi 0 50f

* detector loads, held in reset
xpfd_a ref_p 0 vdd up_a upb_a dn_a dnb_a vdd 0 pfd
xpfd_b ref_n 0 vdd up_b upb_b dn_b dnb_b vdd 0 pfd
xpfd_a40 ref_p40 0 vdd up_a40 upb_a40 dn_a40 dnb_a40 vdd 0 pfd
xpfd_b40 ref_n40 0 vdd up_b40 upb_b40 dn_b40 dnb_b40 vdd 0 pfd
xpfd_a60 ref_p60 0 vdd up_a60 upb_a60 dn_a60 dnb_a60 vdd 0 pfd
xpfd_b60 ref_n60 0 vdd up_b60 upb_b60 dn_b60 dnb_b60 vdd 0 pfd

* control logic clock load
xff1 ref_clk 0 0 0 vdd vdd q1 sky130_fd_sc_hd__dfxtp_1
xff2 ref_clk 0 0 0 vdd vdd q2 sky130_fd_sc_hd__dfxtp_1
cclk40 ref_clk40 0 10f
cclk60 ref_clk60 0 10f


.control
set num_threads=1
let period = 16e-9
let ramp = 200e-9
tran 1n 3850n 0 1n

let vsupply = v(vdd)[length(v(vdd))-1]
let half = vsupply/2
let at90 = 0.9*ramp
let first = -1
meas tran first when v(ref_clk)=$&half rise=1 td=$&at90
if first < 0
  echo "error: no ref_clk edge after the supply ramp"
  quit 1
end
let first_ref_clk_edge_ns = first*1e9

* rising edges in the first ten reference cycles after the ramp
let stop = ramp + 10*period
let edges = 0
let next = -1
meas tran next when v(ref_clk)=$&half rise=1 td=$&ramp
while next > 0 and next < stop
  let edges = edges + 1
  let from = next + period/4
  let next = -1
  meas tran next when v(ref_clk)=$&half rise=1 td=$&from
end
echo "first_ref_clk_edge_ns = $&first_ref_clk_edge_ns"
echo "ref_clk_edges = $&edges"

* trim at each rail, then one ref_p and one ref_n rise in every one of the first ten cycles,
* each window opened a quarter period before the source edge that output follows
let vtrim_low_v = -9
let vtrim_high_v = -9
let low_to = 119.6*period
let high_to = 229.5*period
meas tran vtrim_low_v find v(xdcc.vtrim) at=$&low_to
meas tran vtrim_high_v find v(xdcc.vtrim) at=$&high_to
if vtrim_low_v < -1 or vtrim_high_v < -1
  echo "error: no trim voltage at the end of a stop"
  quit 1
end

* after the low stop ref_p follows the first source edge, after the high stop ref_n does
compose restarts values 120 229.5
let restart_low_ok = 1
let restart_high_ok = 1
let r = 0
while r < 2
  let ok = 1
  let k = 0
  foreach sig ref_p ref_n
    let start = (restarts[r] + 0.5*abs(k - r) - 0.25)*period
    let from = start
    let i = 0
    while i < 10
      let te = -1
      meas tran te when v($sig)=$&half rise=1 td=$&from
      if te < start + i*period or te >= start + (i + 1)*period
        let ok = 0
      end
      if te > 0
        let from = te + 1e-9
      end
      let i = i + 1
    end
    let k = k + 1
  end
  if r = 0
    let restart_low_ok = ok
  else
    let restart_high_ok = ok
  end
  let r = r + 1
end

* the same check with 40 % and 60 % in, where ref_n follows the source's fall at its own duty
* and the low stop ends at 119.8 periods
let vtrim_low_40_v = -9
let vtrim_high_40_v = -9
let vtrim_low_60_v = -9
let vtrim_high_60_v = -9
meas tran vtrim_low_40_v find v(xdcc40.vtrim) at=$&low_to
meas tran vtrim_high_40_v find v(xdcc40.vtrim) at=$&high_to
meas tran vtrim_low_60_v find v(xdcc60.vtrim) at=$&low_to
meas tran vtrim_high_60_v find v(xdcc60.vtrim) at=$&high_to
if vtrim_low_40_v < -1 or vtrim_high_40_v < -1 or vtrim_low_60_v < -1 or vtrim_high_60_v < -1
  echo "error: no trim voltage at the end of a stop"
  quit 1
end
compose duties values 0.4 0.6
compose firsts values 120 229.5
let restart_low_40_ok = 1
let restart_high_40_ok = 1
let restart_low_60_ok = 1
let restart_high_60_ok = 1
let d = 0
while d < 2
  let duty = duties[d]
  let r = 0
  while r < 2
    let ok = 1
    let k = 0
    while k < 2
      * ref_p follows the rise at each whole period, ref_n the fall, and after the high stop the
      * hold's own fall at 229.5 periods comes first when the source is already low there
      let expected = firsts[r] + k*duty
      if r = 1 and k = 0
        let expected = 230
      end
      if r = 1 and k = 1
        let expected = max(229.5, 229 + duty)
      end
      let start = (expected - 0.25)*period
      let from = start
      let i = 0
      while i < 10
        let te = -1
        if d = 0 and k = 0
          meas tran te when v(ref_p40)=$&half rise=1 td=$&from
        end
        if d = 0 and k = 1
          meas tran te when v(ref_n40)=$&half rise=1 td=$&from
        end
        if d = 1 and k = 0
          meas tran te when v(ref_p60)=$&half rise=1 td=$&from
        end
        if d = 1 and k = 1
          meas tran te when v(ref_n60)=$&half rise=1 td=$&from
        end
        if te < start + i*period or te >= start + (i + 1)*period
          let ok = 0
        end
        if te > 0
          let from = te + 1e-9
        end
        let i = i + 1
      end
      let k = k + 1
    end
    if d = 0 and r = 0
      let restart_low_40_ok = ok
    end
    if d = 0 and r = 1
      let restart_high_40_ok = ok
    end
    if d = 1 and r = 0
      let restart_low_60_ok = ok
    end
    if d = 1 and r = 1
      let restart_high_60_ok = ok
    end
    let r = r + 1
  end
  let d = d + 1
end
echo "vtrim_low_v = $&vtrim_low_v"
echo "vtrim_high_v = $&vtrim_high_v"
echo "restart_low_ok = $&restart_low_ok"
echo "restart_high_ok = $&restart_high_ok"
echo "vtrim_low_40_v = $&vtrim_low_40_v"
echo "vtrim_high_40_v = $&vtrim_high_40_v"
echo "vtrim_low_60_v = $&vtrim_low_60_v"
echo "vtrim_high_60_v = $&vtrim_high_60_v"
echo "restart_low_40_ok = $&restart_low_40_ok"
echo "restart_high_40_ok = $&restart_high_40_ok"
echo "restart_low_60_ok = $&restart_low_60_ok"
echo "restart_high_60_ok = $&restart_high_60_ok"
rusage time
.endc
.end
