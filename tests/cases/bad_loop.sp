bazlo loop with elements between the IP's ports
vdd vdd 0 {vdd}
vref ref_source 0 pulse(0 {vdd} 1n 300p 300p 7.7n 16n)
rsource ref_source ref_in 50
cpad ref_in 0 2p
xpll ref_in ref_clk fb_clk clk_p clk_n enable settle hold div_rst ratio0 ratio1 b0 b1 b2 vctrl_low vctrl_high vdd 0 bazlo
venable enable 0 {vdd}
vshort ref_clk fb_clk 0
ebetween clk_n 0 clk_p 0 -1
rbridge vctrl_low vctrl_high 1k
xdcc_extra ref_in ref_clk spare_p spare_n vdd 0 dcc
cw_clk_p clk_p 0 50f
.end
