loop filter: impedance at cp and transfer to vctrl

.param control=0.85

vdd vdd 0 {vdd}
venable enable 0 {vdd}
vsettle settle 0 0
vhold hold 0 0
vhl0 hl0 0 0
vhl1 hl1 0 0
vcp_dc cp_dc 0 {control}
rcp_dc cp_dc cp 1g
iin 0 cp dc 0 ac 1
xfilter cp vctrl hold hl0 hl1 enable vmid vup vdown vdd 0 filter

* the v2i and monitor gates belong to the third pole
xbias enable settle 0 ioff ip_a in_a ip_b in_b in_buf in_mon vmid vlo vhi vup vdown vdd vdd vdd vdd 0 bias
xterm_ip_a ip_a ip_a vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
xterm_in_a in_a in_a 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
xterm_ip_b ip_b ip_b vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
xterm_in_b in_b in_b 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
xterm_in_buf in_buf in_buf 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xv2i vctrl ioff enable vp vn vdd 0 v2i
xmonitor vctrl vlo vhi in_mon enable low high vdd 0 window_monitor

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 10k 1g
let zr = real(v(cp))
let zi = imag(v(cp))
let hr = real(v(vctrl))
let hi = imag(v(vctrl))
wrdata filter.txt zr zi hr hi
quit
.endc
.end
