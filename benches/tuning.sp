tuning: ring frequency after a 50 mV step of vctrl at 25 ns, V-to-I and ring on transistors

.param band=3
.param ratio_code=2
.param control_low=0.82500
.param control_high=0.87500

vdd vdd 0 {vdd}
vosc vdd vdd_osc 0
vload vddl 0 {vdd}
vbias_enable bias_enable 0 {vdd}

xbias bias_enable settle ref_clk ioff_bias ip_a in_a ip_b in_b in_buf in_mon vmid vlo vhi vup vdown vdd vdd vdd vdd 0 bias
vioff ioff_bias ioff 0
xterm_ip_a ip_a ip_a vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
xterm_in_a in_a in_a 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
xterm_ip_b ip_b ip_b vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
xterm_in_b in_b in_b 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
xterm_in_buf in_buf in_buf 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xterm_in_mon in_mon in_mon 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

vref ref_source 0 pulse(0 {vdd} 1n 300p 300p 7.7n 16n)
rsource ref_source ref_in 50
cpad ref_in 0 2p
xdcc ref_in ref_clk ref_p ref_n vdd 0 dcc
xref_load ref_clk vddl 0 clock_pins pins=2

vsettle settle 0 0
venable enable 0 {vdd}
vrst rst 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
vratio0 ratio0 0 {vdd*(floor(ratio_code)-2*floor(ratio_code/2))}
vratio1 ratio1 0 {vdd*(floor(ratio_code/2)-2*floor(ratio_code/4))}
vb0 b0 0 {vdd*(floor(band)-2*floor(band/2))}
vb1 b1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb2 b2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vctrl vctrl 0 pwl(0 {control_low} 24.9500n {control_low} 25.0500n {control_high})

xv2i vctrl ioff enable vp vn vdd_osc 0 v2i
xring vp vn enable b0 b1 b2 o1 o2 o3 vdd_osc 0 ring

* divider with the logic's fb_clk pin
xdivider o1 ratio0 ratio1 rst enable fb_p fb_n fb_clk fb_fast vdd 0 divider
xfb_load fb_clk vddl 0 clock_pins
xfast_load fb_fast vddl 0 clock_pins

* output buffer into the serializer clock pins and their wire
xout o2 enable clk_p clk_n vdd 0 out_buffer
xp_load clk_p vddl 0 clock_pins pins=4
xn_load clk_n vddl 0 clock_pins pins=4
cw_clk_p clk_p 0 50f
cw_clk_n clk_n 0 50f

.include clock_pin.spice
* settled state
.ic v(o1)=0
.save v(o1)
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20p 6.0000e-08 0 20p
wrdata tuning.txt v(o1)
quit
.endc
.end
