detector: cell A's reset pulse and pump charge with ref and fb edges together

.param control=0.85
.param edge=1.0000e-10
.param fb_start=2.000000e-09

vdd vdd 0 {vdd}
venable enable 0 {vdd}
vsettle settle 0 0
vclear clear 0 0
vref ref 0 pulse(0 {vdd} 2n {edge} {edge} 7.7n 16n)
vfb fb 0 pulse(0 {vdd} {fb_start} {edge} {edge} 7.7n 16n)
vcp cp 0 {control}
xpfd ref fb clear up upb dn dnb vdd 0 pfd
xpump up upb dn dnb cp vbuf ip_a in_a vdd vdd vdd 0 pump
xbuffer cp vbuf in_buf vdd vdd vdd 0 pump_buffer
xbias enable settle 0 ioff ip_a in_a ip_b in_b in_buf in_mon vmid vlo vhi vup vdown vdd vdd vdd vdd 0 bias
xterm_ioff ioff ioff 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xterm_ip_b ip_b ip_b vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
xterm_in_b in_b in_b 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
xterm_in_mon in_mon in_mon 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* the latches have two stable states, so the cell starts cleared as the logic leaves it
.ic v(xpfd.dn_latch)={vdd}
.ic v(xpfd.dn_n)={vdd}
.ic v(xpfd.up_latch)={vdd}
.ic v(xpfd.up_n)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set table = detector
tran 5p 5.0000e-08 0 5p
wrdata {$table}.txt v(up) v(dn) i(vcp)
quit
.endc
.end
