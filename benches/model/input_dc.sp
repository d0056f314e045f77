model block: input pair dc transfer, each emitter node driven through 50 ohm in antiphase
vdd vdd 0 {vdd}
xbias nbias cbb locm vdd 0 bq_bias

* drive sources sit at the emitter nodes' own level, so the sweep starts from the operating point
vbiasp biasp 0 dc 0
vbiasn biasn 0 dc 0
vsweep sweep 0 dc 0
esweepp drivep biasp sweep 0 1
esweepn driven biasn sweep 0 -1
rdrivep drivep sensep 1e12
rdriven driven sensen 1e12
vsensep sensep inp 0
vsensen sensen inn 0

* lo held, lobp on, in the norton form of 0.3 V behind 50 ohm
iholdp locm lobp dc 6m
iholdn lobn locm dc 6m
rholdp lobp locm 50
rholdn lobn locm 50

* dac off, both steering switches of every bit open
xcore inp inn cbb lobp lobn loadp loadn nbias 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 bq_core

.options method=gear reltol=1e-4 rshunt=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let level_p = v(inp)
let level_n = v(inn)
alter vbiasp dc = level_p
alter vbiasn dc = level_n
alter rdrivep = 50
alter rdriven = 50
echo "emitter_v = $&level_p"
dc vsweep -0.6 0.6 0.005
let current_p = i(vsensep)
let current_n = i(vsensen)
wrdata input_dc.txt current_p current_n
.endc
.end
