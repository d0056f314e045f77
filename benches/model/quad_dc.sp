model block: quad dc transfer, differential collector current against differential base voltage
vdd vdd 0 {vdd}
xbias nbias cbb locm vdd 0 bq_bias

* the n side of the input pair is turned off once the operating point is found, its
* emitters pulled to the base level, so the quad commutates the p side's current alone
eoffn off 0 cbb 0 1
roffn off inn 1e12

* base drive about the lo common mode
vsweep sweep 0 dc 0
elop lobp locm sweep 0 0.5
elon lobn locm sweep 0 -0.5

* load nodes held at their own level, with the loads' top end at the same level, so each
* hold source carries exactly the collector current of its side
vsupply supply 0 dc {vdd}
vholdp holdp 0 dc 0
vholdn holdn 0 dc 0
rholdp loadp holdp 1e12
rholdn loadn holdn 1e12

* dac off
xcore inp inn cbb lobp lobn loadp loadn nbias 0 0 0 0 0 0 0 0 0 0 0 0 supply 0 bq_core

.options method=gear reltol=1e-4 rshunt=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let level_p = v(loadp)
let level_n = v(loadn)
let level = (level_p + level_n) / 2
alter vholdp dc = level_p
alter vholdn dc = level_n
alter vsupply dc = level
alter rholdp = 1e-3
alter rholdn = 1e-3
alter roffn = 1e-3
echo "load_v = $&level"
dc vsweep -0.6 0.6 0.01
let current_p = -i(vholdp)
let current_n = -i(vholdn)
let commutation = (current_p - current_n) / (current_p + current_n)
wrdata quad_dc.txt commutation current_p current_n
.endc
.end
