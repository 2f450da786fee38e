pump current: cell A's pump and the pump buffer at a held control voltage

.param control=0.85
.csparam supply={vdd}

vdd vdd 0 {vdd}
venable enable 0 {vdd}
vsettle settle 0 0
vcp cp 0 {control}
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}

* bias at its top fine code, every output without its block ending in that block's input device
xbias enable settle 0 ioff ip_a in_a ip_b in_b in_buf in_mon vmid vlo vhi vup vdown vdd vdd vdd vdd 0 bias
xterm_ioff ioff ioff 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xterm_ip_b ip_b ip_b vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
xterm_in_b in_b in_b 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
xterm_in_mon in_mon in_mon 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpump_a up upb dn dnb cp vbuf ip_a in_a vdd vdd vdd 0 pump
xbuffer cp vbuf in_buf vdd vdd vdd 0 pump_buffer

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let i_idle = i(vcp)
echo "i_idle = $&i_idle"
alter vup dc=$&supply
alter vupb dc=0
op
let i_up = i(vcp)
echo "i_up = $&i_up"
alter vup dc=0
alter vupb dc=$&supply
alter vdn dc=$&supply
alter vdnb dc=0
op
let i_dn = i(vcp)
echo "i_dn = $&i_dn"
quit
.endc
.end
