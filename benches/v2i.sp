V-to-I: the starving gate against control voltage and offset current

.param control=0.85
.param offset=125u
.param control_step=10m
.param offset_step=2u
.csparam control_level={control}
.csparam control_high={control+control_step}
.csparam offset_high={offset+offset_step}

vdd vdd 0 {vdd}
venable enable 0 {vdd}
vctl vctrl 0 {control}
iioff 0 ioff dc {offset}
xv2i vctrl ioff enable vp vn vdd 0 v2i

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
echo "vn_0 = $&v(vn)"
alter vctl dc=$&control_high
op
echo "vn_v = $&v(vn)"
alter vctl dc=$&control_level
alter iioff dc=$&offset_high
op
echo "vn_i = $&v(vn)"
quit
.endc
.end
