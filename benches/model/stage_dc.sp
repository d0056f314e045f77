model block: input pair and quad dc transfer, collector currents against the emitter drive with the quad held
vdd vdd 0 {vdd}
xbias nbias cbb locm vdd 0 bq_bias

* drive sources sit at the emitter nodes' own level, so the sweep starts from the operating point
vbiasp biasp 0 dc 0
vbiasn biasn 0 dc 0
vsweep sweep 0 dc 0
esweepp drivep biasp sweep 0 1
esweepn driven biasn sweep 0 -1
rdrivep drivep inp 1e12
rdriven driven inn 1e12

* lo held, lobp on, in the norton form of 0.3 V behind 50 ohm
iholdp locm lobp dc 6m
iholdn lobn locm dc 6m
rholdp lobp locm 50
rholdn lobn locm 50

* load nodes held at their own level, with the loads' top end at the same level, so each
* hold source carries exactly the collector current of its side
vsupply supply 0 dc {vdd}
vloadp holdp 0 dc 0
vloadn holdn 0 dc 0
rloadp loadp holdp 1e12
rloadn loadn holdn 1e12

* dac off
xcore inp inn cbb lobp lobn loadp loadn nbias 0 0 0 0 0 0 0 0 0 0 0 0 supply 0 bq_core

.options method=gear reltol=1e-4 rshunt=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let level_p = v(inp)
let level_n = v(inn)
let load_p = v(loadp)
let load_n = v(loadn)
let level = (load_p + load_n) / 2
alter vbiasp dc = level_p
alter vbiasn dc = level_n
alter vloadp dc = load_p
alter vloadn dc = load_n
alter vsupply dc = level
alter rdrivep = 50
alter rdriven = 50
alter rloadp = 1e-3
alter rloadn = 1e-3
echo "load_v = $&level"
dc vsweep -0.6 0.6 0.005
let current_p = -i(vloadp)
let current_n = -i(vloadn)
wrdata stage_dc.txt current_p current_n
.endc
.end
