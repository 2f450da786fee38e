dcc duty-cycle corrector, 62.5 MHz pad reference into both detectors
.param duty=0.5
.param period=16n
.param edge=300p

* supply ramp and pad
vdd vdd 0 pwl(0 0 20n {vdd})
vsrc src 0 pulse(0 {vdd} 2n {edge} {edge} {duty*period-edge} {period})
rsrc src ref_in 50
cpad ref_in 0 2p

xdcc ref_in ref_clk ref_p ref_n vdd 0 dcc

* detector loads, held in reset
xpfd_a ref_p 0 vdd up_a upb_a dn_a dnb_a vdd 0 pfd
xpfd_b ref_n 0 vdd up_b upb_b dn_b dnb_b vdd 0 pfd

* control logic clock load
xff1 ref_clk 0 0 0 vdd vdd q1 sky130_fd_sc_hd__dfxtp_1
xff2 ref_clk 0 0 0 vdd vdd q2 sky130_fd_sc_hd__dfxtp_1


.options reltol=1e-4

.control
set num_threads=1
let period = 16e-9
let cycles = 53
tran 1n 0.85u 0 1n

let stop = cycles*period
let vsupply = v(vdd)[length(v(vdd))-1]
let half = vsupply/2

* last ten cycles, each window opened a quarter period before the nominal rising edge
let errsum = 0
let dutysum = 0
let k = 10
while k > 0
  let from = stop - (k+0.25)*period
  let tp = -1
  let tf = -1
  let tn = -1
  meas tran tp when v(ref_p)=$&half rise=1 td=$&from
  meas tran tf when v(ref_p)=$&half fall=1 td=$&tp
  meas tran tn when v(ref_n)=$&half rise=1 td=$&tp
  if tp < 0 or tf < 0 or tn < 0
    echo "error: missing ref_p or ref_n edge in cycle $&k from the end"
    quit 1
  end
  let errsum = errsum + abs(tn - tp - period/2)/period*100
  let dutysum = dutysum + (tf - tp)/period*100
  let k = k - 1
end
let duty_err_pct = errsum/10
let duty_p_pct = dutysum/10

* trim margin against the steering range of the trim pair, vref +-0.4 V
let from = stop - 10*period
let vtrim_end = -1
let vref_end = -1
meas tran vtrim_end avg v(xdcc.vtrim) from=$&from to=$&stop
meas tran vref_end avg v(xdcc.vref) from=$&from to=$&stop
if vtrim_end < 0 or vref_end < 0
  echo "error: no trim voltage"
  quit 1
end
let trim_margin_v = 0.4 - abs(vtrim_end - vref_end)

echo "duty_err_pct = $&duty_err_pct"
echo "duty_p_pct = $&duty_p_pct"
echo "trim_margin_v = $&trim_margin_v"
echo "vtrim_v = $&vtrim_end"
echo "vref_v = $&vref_end"
rusage time
.endc
.end
