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

xdcc ref_in ref_clk ref_p ref_n vdd 0 dcc

* bias held off
xbias 0 0 ref_clk ioff ip_a in_a ip_b in_b in_buf in_mon vmid vlo vhi vdd 0 bias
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

* control logic clock load
xff1 ref_clk 0 0 0 vdd vdd q1 sky130_fd_sc_hd__dfxtp_1
xff2 ref_clk 0 0 0 vdd vdd q2 sky130_fd_sc_hd__dfxtp_1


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
echo "vtrim_low_v = $&vtrim_low_v"
echo "vtrim_high_v = $&vtrim_high_v"
echo "restart_low_ok = $&restart_low_ok"
echo "restart_high_ok = $&restart_high_ok"
rusage time
.endc
.end
