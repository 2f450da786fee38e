settle: bias and duty-cycle corrector with the reference running, settle high for the first 64 cycles

* the trim starts where the split integrating capacitor leaves it after the supply ramp, which the
* operating point, with the reference at a DC level, would put at a rail
.param trim_start={5/9*vdd}

vdd vdd 0 {vdd}
vload vddl 0 {vdd}
venable enable 0 {vdd}
vsettle settle 0 pwl(0 {vdd} 1024.000n {vdd} 1024.200n 0)
vctl vctrl 0 0.85
vref ref_source 0 pulse(0 {vdd} 1n 300p 300p 7.7n 16n)
rsource ref_source ref_in 50
cpad ref_in 0 2p
xdcc ref_in ref_clk ref_p ref_n vdd 0 dcc
vfb fb 0 0
vclear clear 0 {vdd}
xpfd_a ref_p fb clear up_a upb_a dn_a dnb_a vdd 0 pfd
xpfd_b ref_n fb clear up_b upb_b dn_b dnb_b vdd 0 pfd
xbias enable settle ref_clk ioff_bias ip_a in_a ip_b in_b in_buf in_mon vmid vlo vhi vup vdown vdd vdd vdd vdd 0 bias
vioff ioff_bias ioff 0
xterm_ip_a ip_a ip_a vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
xterm_in_a in_a in_a 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
xterm_ip_b ip_b ip_b vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
xterm_in_b in_b in_b 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
xterm_in_buf in_buf in_buf 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xv2i vctrl ioff enable vp vn vdd 0 v2i
xmonitor vctrl vlo vhi in_mon enable low high vdd 0 window_monitor
.include clock_pin.spice
xref_load ref_clk vddl 0 clock_pins pins=2
.ic v(xdcc.vtrim)={trim_start}
.save v(xbias.filtered) v(ref_in) v(ref_clk) v(ref_p) v(ref_n) v(xdcc.vtrim) v(xdcc.sense_p) v(xdcc.sense_n) i(vioff)
* the corrector steps 1 ns between edges, which needs the tighter tolerance
.options reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5n 1.0240e-06 0 0.5n
meas tran ioff_0 avg i(vioff) from=8.9600e-07 to=9.1200e-07
echo "ioff_cycle_0 = $&ioff_0"
meas tran ioff_1 avg i(vioff) from=9.1200e-07 to=9.2800e-07
echo "ioff_cycle_1 = $&ioff_1"
meas tran ioff_2 avg i(vioff) from=9.2800e-07 to=9.4400e-07
echo "ioff_cycle_2 = $&ioff_2"
meas tran ioff_3 avg i(vioff) from=9.4400e-07 to=9.6000e-07
echo "ioff_cycle_3 = $&ioff_3"
meas tran ioff_4 avg i(vioff) from=9.6000e-07 to=9.7600e-07
echo "ioff_cycle_4 = $&ioff_4"
meas tran ioff_5 avg i(vioff) from=9.7600e-07 to=9.9200e-07
echo "ioff_cycle_5 = $&ioff_5"
meas tran ioff_6 avg i(vioff) from=9.9200e-07 to=1.0080e-06
echo "ioff_cycle_6 = $&ioff_6"
meas tran ioff_7 avg i(vioff) from=1.0080e-06 to=1.0240e-06
echo "ioff_cycle_7 = $&ioff_7"
wrdata settle.txt v(ref_in) v(ref_clk) v(ref_p) v(ref_n) v(xdcc.vtrim) v(xdcc.sense_p) v(xdcc.sense_n) i(vioff) v(xbias.filtered)
wrnodev settled.ic
quit
.endc
.end
