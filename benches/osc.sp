Bazlo oscillator bench: bias, V-to-I and ring loaded by the divider, output buffer and serializer clock pins

* supplies
vdd vdd 0 {vdd}
vosc vdd vdd_osc 0
vload vddl 0 {vdd}

* controls
* The oscillator enable rises after 1 ns so the run starts from the stopped ring.
venable enable 0 pwl(0 0 1n 0 1.05n {vdd})
vbias_enable bias_enable 0 {vdd}
vsettle settle 0 0
vratio0 ratio0 0 0
vratio1 ratio1 0 {vdd}
vrst rst 0 0

* band and control voltage steps, written by benches/osc_schedule.py
vb0 b0 0 pwl(
+ 0 0 96.0n 0 96.2n {vdd} 162.0n {vdd} 162.2n 0 228.0n 0
+ 228.2n {vdd} 294.0n {vdd} 294.2n 0 360.0n 0 360.2n {vdd} 426.0n {vdd}
+ 426.2n 0 492.0n 0 492.2n {vdd}
+ )
vb1 b1 0 pwl(
+ 0 0 162.0n 0 162.2n {vdd} 294.0n {vdd} 294.2n 0 426.0n 0
+ 426.2n {vdd}
+ )
vb2 b2 0 pwl(
+ 0 0 294.0n 0 294.2n {vdd}
+ )
vctrl vctrl 0 pwl(
+ 0 0.5 41.0n 0.5 41.2n 0.55 52.0n 0.55 52.2n 0.6 63.0n 0.6
+ 63.2n 0.85 74.0n 0.85 74.2n 1.15 85.0n 1.15 85.2n 1.2 107.0n 1.2
+ 107.2n 1.15 118.0n 1.15 118.2n 0.85 129.0n 0.85 129.2n 0.6 140.0n 0.6
+ 140.2n 0.55 151.0n 0.55 151.2n 0.5 173.0n 0.5 173.2n 0.55 184.0n 0.55
+ 184.2n 0.6 195.0n 0.6 195.2n 0.85 206.0n 0.85 206.2n 1.15 217.0n 1.15
+ 217.2n 1.2 239.0n 1.2 239.2n 1.15 250.0n 1.15 250.2n 0.85 261.0n 0.85
+ 261.2n 0.6 272.0n 0.6 272.2n 0.55 283.0n 0.55 283.2n 0.5 305.0n 0.5
+ 305.2n 0.55 316.0n 0.55 316.2n 0.6 327.0n 0.6 327.2n 0.85 338.0n 0.85
+ 338.2n 1.15 349.0n 1.15 349.2n 1.2 371.0n 1.2 371.2n 1.15 382.0n 1.15
+ 382.2n 0.85 393.0n 0.85 393.2n 0.6 404.0n 0.6 404.2n 0.55 415.0n 0.55
+ 415.2n 0.5 437.0n 0.5 437.2n 0.55 448.0n 0.55 448.2n 0.6 459.0n 0.6
+ 459.2n 0.85 470.0n 0.85 470.2n 1.15 481.0n 1.15 481.2n 1.2 503.0n 1.2
+ 503.2n 1.15 514.0n 1.15 514.2n 0.85 525.0n 0.85 525.2n 0.6 536.0n 0.6
+ 536.2n 0.55 547.0n 0.55 547.2n 0.5
+ )

* bias and its reference loads
xbias bias_enable settle ioff ip_a in_a ip_b in_b in_buf in_mon vmid vlo vhi vdd 0 bias
xload_ip_a ip_a ip_a vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
xload_ip_b ip_b ip_b vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
xload_in_a in_a in_a 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
xload_in_b in_b in_b 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
xload_in_buf in_buf in_buf 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
xload_in_mon in_mon in_mon 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74

* oscillator
xv2i vctrl ioff enable vp vn vdd_osc 0 v2i
xring vp vn enable b0 b1 b2 o1 o2 o3 vdd_osc 0 ring

* divider on o1, divide by 16, with the detector inputs as wire load
xdivider o1 ratio0 ratio1 rst enable fb_p fb_n fb_clk vdd 0 divider
xload_fb fb_clk vddl 0 clock_pin

* output buffer on o2 into the serializer clock pins
xout o2 enable clk_p clk_n vdd 0 out_buffer
xload_p1 clk_p vddl 0 clock_pin
xload_p2 clk_p vddl 0 clock_pin
xload_p3 clk_p vddl 0 clock_pin
xload_p4 clk_p vddl 0 clock_pin
xload_n1 clk_n vddl 0 clock_pin
xload_n2 clk_n vddl 0 clock_pin
xload_n3 clk_n vddl 0 clock_pin
xload_n4 clk_n vddl 0 clock_pin
cw_clk_p clk_p 0 50f
cw_clk_n clk_n 0 50f

* The flops are represented by the two inverters that switch on the clock pin of
* sky130_fd_sc_hd__dfxtp_1 (its devices X16, X18, X19, X20), which carry the whole pin capacitance.
.subckt clock_pin clk vdd vss
xn1 clk_b clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1 clk_b clk vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xn2 clk_d clk_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2 clk_d clk_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
c_internal clk_d vss 2f
.ends

.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 15p 558n 0 15p
wrdata osc.txt v(clk_p) v(vctrl) v(b0) v(b1) v(b2) i(vosc)
rusage time
quit
.endc

.end
