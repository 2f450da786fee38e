Bazlo hold levels, settling and switch leakage

vdd vdd 0 {vdd}
vfilter_supply vdd filter_supply 0

* bias, with diode stand-ins for the pumps, pump buffer and v2i
xbias enable 0 0 ioff ip_a in_a ip_b in_b in_buf in_mon vmid vlo vhi vup vdown vdd vdd vdd vdd 0 bias
xip_a ip_a ip_a vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
xip_b ip_b ip_b vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
xin_a in_a in_a 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
xin_b in_b in_b 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
xin_buf in_buf in_buf 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xioff ioff ioff 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* filter with the gates that load vctrl
xfilter cp vctrl hold hl0 hl1 enable vmid vup vdown filter_supply 0 filter
xmonitor vctrl vlo vhi in_mon enable low high vdd 0 window_monitor
xv2i vctrl v2i_ioff enable vp vn vdd 0 v2i
xv2i_ioff v2i_ioff v2i_ioff 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xring_p vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16

* controls
* the loop leaves vctrl near the window top before hold rises, then the level steps every
* microsecond: vmid, vmid + 0.25 V, vmid - 0.25 V, vmid, and vmid again with both selects high.
venable enable 0 {vdd}
vhold hold 0 pwl(0 0 0.2u 0 0.201u {vdd} 5.2u {vdd} 5.201u 0)
vhl0 hl0 0 pwl(0 0 1.2u 0 1.201u {vdd} 2.2u {vdd} 2.201u 0 4.2u 0 4.201u {vdd})
vhl1 hl1 0 pwl(0 0 2.2u 0 2.201u {vdd} 3.2u {vdd} 3.201u 0 4.2u 0 4.201u {vdd})
.ic v(cp)=1.15 v(vctrl)=1.15 v(xfilter.zero)=1.15

* forcing source for the leakage run, open during the transient
vforce force 0 0.85
rforce force cp 1e12

.control
set num_threads=1
set failed = 0
tran 1n 5.3u 0 2n
let vdd_v = v(vdd)[0]

* levels at the end of each step, and the ladder taps
let level_mid = -1
let level_high = -1
let level_low = -1
let level_back = -1
meas tran level_mid find v(vctrl) at=1.19u
meas tran level_high find v(vctrl) at=2.19u
meas tran level_low find v(vctrl) at=3.19u
meas tran level_back find v(vctrl) at=4.19u
let level_both = -1
meas tran level_both find v(vctrl) at=5.19u
meas tran tap_mid find v(vmid) at=1.19u
meas tran tap_high find v(vup) at=2.19u
meas tran tap_low find v(vdown) at=3.19u
if (level_mid < 0) | (level_high < 0) | (level_low < 0) | (level_back < 0) | (level_both < 0)
  echo "error: hold levels not measured"
  set failed = 1
end
let chord = level_high - level_low
let chord_mv = 1000*chord
let level_mid_error_mv = 1000*(level_mid - tap_mid)
let level_high_error_mv = 1000*(level_high - tap_high)
let level_low_error_mv = 1000*(level_low - tap_low)
let level_both_error_mv = 1000*(level_both - level_back)
if abs(level_both_error_mv) > 1
  echo "error: both selects high do not hold vmid"
  set failed = 1
end

* settling to 1 mV of each step's final level, on c1, cp and vctrl
let worst_ns = 0
foreach step 1 2 3 4
  if $step = 1
    let start = 0.201u
    let stop = 1.19u
  end
  if $step = 2
    let start = 1.201u
    let stop = 2.19u
  end
  if $step = 3
    let start = 2.201u
    let stop = 3.19u
  end
  if $step = 4
    let start = 3.201u
    let stop = 4.19u
  end
  let settle_ns = 0
  foreach node v(xfilter.zero) v(cp) v(vctrl)
    let final = 0
    meas tran final find $node at=$&stop
    let distance = abs($node - final)
    let last = -1
    meas tran last when distance=1m fall=last from=$&start to=$&stop
    if last < 0
      echo "error: $node never came within 1 mV in step $step"
      set failed = 1
      let last = stop
    end
    let node_ns = 1e9*(last - start)
    if node_ns > settle_ns
      let settle_ns = node_ns
    end
  end
  echo "settle_step{$step}_ns = $&settle_ns"
  if settle_ns > worst_ns
    let worst_ns = settle_ns
  end
end

* hold switch and buffer supply
let filter_current = 0
meas tran filter_current avg i(vfilter_supply) from=1.5u to=2.19u
let filter_power_uw = 1e6*vdd_v*filter_current

echo "hold_level_mid_v = $&level_mid"
echo "hold_level_high_v = $&level_high"
echo "hold_level_low_v = $&level_low"
echo "hold_level_back_v = $&level_back"
echo "hold_chord_mv = $&chord_mv"
echo "level_mid_error_mv = $&level_mid_error_mv"
echo "level_high_error_mv = $&level_high_error_mv"
echo "level_low_error_mv = $&level_low_error_mv"
echo "level_both_error_mv = $&level_both_error_mv"
echo "settle_worst_ns = $&worst_ns"
echo "filter_power_uw = $&filter_power_uw"
if worst_ns > 500
  echo "error: a hold level took over 0.5 us to settle to 1 mV"
  set failed = 1
end

* leakage into the filter with hold low, cp forced across the window
* r1 and r3 carry the leakage of c1 and vctrl to cp, so the source sees all three switches.
* every pwl source starts low, so the dc sweep runs with hold low and the level at vmid.
alter rforce = 1
dc vforce 0.5 1.25 0.05
let leak = -i(vforce)
let leak_max_na = 1e9*vecmax(abs(leak))
let leak_ps = 1e12*16e-9*vecmax(abs(leak))/4e-6
let idle_uw = 1e6*v(vdd)[0]*mean(i(vfilter_supply))
echo "leak_max_na = $&leak_max_na"
echo "leak_offset_ps_at_4ua = $&leak_ps"
echo "filter_idle_power_uw = $&idle_uw"

if $failed = 1
  echo "hold bench failed"
  quit 1
end
echo "hold_ok = 1"
quit 0
.endc

.end
