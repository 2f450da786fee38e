bias: offset-current gate filter from enable with settle low

vdd vdd 0 {vdd}
venable enable 0 pwl(0 0 32.000n 0 32.050n {vdd})
vsettle settle 0 0
vref_clk ref_clk 0 pulse(0 {vdd} 1n 100p 100p 7.9n 16n)
xbias enable settle ref_clk ioff_bias ip_a in_a ip_b in_b in_buf in_mon vmid vlo vhi vup vdown vdd vdd vdd vdd 0 bias
vioff ioff_bias ioff 0
xterm_ioff ioff ioff 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xterm_ip_a ip_a ip_a vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
xterm_in_a in_a in_a 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
xterm_ip_b ip_b ip_b vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
xterm_in_b in_b in_b 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
xterm_in_buf in_buf in_buf 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xterm_in_mon in_mon in_mon 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5n 1.5680e-06 0 0.5n
wrdata bias.txt v(xbias.filtered)
quit
.endc
.end
