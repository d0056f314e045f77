model block: quad converting a 10 GHz test current with the 9.9 GHz lo
vdd vdd 0 {vdd}
xbias nbias cbb locm vdd 0 bq_bias

* rf port terminated, coupler and coupling caps as in the wrapper
rrf delta 0 50
xcoupler delta sigma p2 p4 0 bq_coupler
xrsigma sigma 0 0 rsil w=2u l=13.2u
xccp p2 inp cap_cmim w=36u l=36u
xccn p4 inn cap_cmim w=36u l=36u
cplatep p2 0 10f
cplaten p4 0 10f

* 20 uA test current into the emitter nodes in antiphase, as in the input pair's ac run
iinjp 0 inp dc 0 sin(0 20u 10e9)
iinjn 0 inn dc 0 sin(0 -20u 10e9)

* lo generator, 0 dBm available into 100 ohm differential, and the wrapper's lo network
vlop losourcep 0 dc 0 sin(0 0.447 9.9e9)
vlon losourcen 0 dc 0 sin(0 -0.447 9.9e9)
rlop losourcep lop 50
rlon losourcen lon 50
xclp lop lobp cap_cmim w=36u l=36u
xcln lon lobn cap_cmim w=36u l=36u
xtermp lobp locm 0 rsil w=2u l=13.2u
xtermn lobn locm 0 rsil w=2u l=13.2u
clop lop 0 10f
clon lon 0 10f

* load nodes held at their operating level, with the loads' top end at the same level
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
echo "load_v = $&level"
save vholdp#branch vholdn#branch losourcep losourcen
tran 1p 12n 0 2p
let current_p = -i(vholdp)
let current_n = -i(vholdn)
let lo_source = v(losourcep) - v(losourcen)
wrdata quad_switching.txt current_p current_n lo_source
echo "test_hz 10e9" > quad_switching_setup.txt
echo "lo_hz 9.9e9" >> quad_switching_setup.txt
echo "test_a 20e-6" >> quad_switching_setup.txt
echo "start 2e-9" >> quad_switching_setup.txt
echo "stop 12e-9" >> quad_switching_setup.txt
.endc
.end
