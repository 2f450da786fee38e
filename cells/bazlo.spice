.subckt bazlo ref_in ref_clk fb_clk clk_p clk_n enable settle hold div_rst ratio0 ratio1 b0 b1 b2 vctrl_low vctrl_high g0 g1 g2 g3 g4 hl0 hl1 fb_fast vdd vss

* reference path
xdcc ref_in ref_clk ref_p ref_n vdd vss dcc

* detectors and pumps
xpfd_a ref_p fb_p hold up_a upb_a dn_a dnb_a vdd vss pfd
xpfd_b ref_n fb_n hold up_b upb_b dn_b dnb_b vdd vss pfd
xpump_a up_a upb_a dn_a dnb_a cp vbuf ip_a in_a g3 g4 vdd vss pump
xpump_b up_b upb_b dn_b dnb_b cp vbuf ip_b in_b g3 g4 vdd vss pump
xbuffer cp vbuf in_buf g3 g4 vdd vss pump_buffer

* bias and filter
xbias enable settle ref_clk ioff ip_a in_a ip_b in_b in_buf in_mon vmid vlo vhi vup vdown g0 g1 g2 vdd vss bias
xfilter cp vctrl hold hl0 hl1 enable vmid vup vdown vdd vss filter
xmonitor vctrl vlo vhi in_mon enable vctrl_low vctrl_high vdd vss window_monitor

* oscillator
xv2i vctrl ioff enable vp vn vdd vss v2i
xring vp vn enable b0 b1 b2 o1 o2 o3 vdd vss ring

* feedback and output
xdivider o1 ratio0 ratio1 div_rst enable fb_p fb_n fb_clk fb_fast vdd vss divider
xout o2 enable clk_p clk_n vdd vss out_buffer
.ends
