levelshift_edge: one bq_levelshift from a standard-cell edge, trim-bit load

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vdd vdd 0 {vdd}
vlogic vlogic 0 {vlogic}

* standard-cell input edge
vdrive drive 0 pulse(0 {vlogic} 20n 100p 100p 50n 100n)
xbuf in drive vlogic 0 sg13g2_buf_1

xdut in out outb vdd vlogic 0 bq_levelshift

* trim-bit load: dac switch gates and wire estimate
xswp 0 out 0 0 sg13_hv_nmos w=8u l=0.45u ng=2
xswn 0 outb 0 0 sg13_hv_nmos w=8u l=0.45u ng=2
cwirep out 0 10f
cwiren outb 0 10f

.options method=gear reltol=1e-4 rshunt=1e12
.tran 10p 130n

.control
set num_threads=1
save in out outb vdd vlogic vdd#branch
run

* thresholds at half of each rail
meas tran logic_level find v(vlogic) at=1n
meas tran vdd_level find v(vdd) at=1n
let half_logic = logic_level/2
let half_vdd = vdd_level/2
meas tran rise_delay trig v(in) val=$&half_logic rise=1 targ v(out) val=$&half_vdd rise=1
meas tran fall_delay trig v(in) val=$&half_logic fall=1 targ v(out) val=$&half_vdd fall=1
meas tran rise_b_delay trig v(in) val=$&half_logic rise=1 targ v(outb) val=$&half_vdd fall=1
meas tran fall_b_delay trig v(in) val=$&half_logic fall=1 targ v(outb) val=$&half_vdd rise=1

* levels late in each half period
meas tran out_high_v avg v(out) from=60n to=69n
meas tran outb_low_v avg v(outb) from=60n to=69n
meas tran out_low_v avg v(out) from=110n to=119n
meas tran outb_high_v avg v(outb) from=110n to=119n
meas tran idle_current avg i(vdd) from=110n to=119n

let rise = rise_delay*1e9
let fall = fall_delay*1e9
let rise_b = rise_b_delay*1e9
let fall_b = fall_b_delay*1e9
let delay_max = max(max(rise, fall), max(rise_b, fall_b))
let idle = abs(idle_current)*1e6
echo "delay_rise_ns = $&rise"
echo "delay_fall_ns = $&fall"
echo "delay_b_rise_ns = $&rise_b"
echo "delay_b_fall_ns = $&fall_b"
echo "delay_max_ns = $&delay_max"
echo "out_high_v = $&out_high_v"
echo "out_low_v = $&out_low_v"
echo "outb_high_v = $&outb_high_v"
echo "outb_low_v = $&outb_low_v"
echo "idle_vdd_ua = $&idle"
.endc

.end
