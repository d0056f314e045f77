model block: follower dc transfer into the 100 ohm if load, inputs driven differentially about their level
vdd vdd 0 {vdd}
vlogic vlogic 0 {vlogic}
xbias nbias cbb locm vdd 0 bq_bias

* rf port terminated through the coupler and the lo at rest, as in the loads run
rrf delta 0 50
xcoupler delta sigma p2 p4 0 bq_coupler
xrsigma sigma 0 0 rsil w=2u l=13.2u
xccp p2 inp cap_cmim w=36u l=36u
xccn p4 inn cap_cmim w=36u l=36u
cplatep p2 0 10f
cplaten p4 0 10f
xtermp lobp locm 0 rsil w=2u l=13.2u
xtermn lobn locm 0 rsil w=2u l=13.2u

* dac code 100000
vtrim5 trim5 0 dc {vdd}
vtrimb trimb 0 dc {vdd}

xcore inp inn cbb lobp lobn loadp loadn nbias 0 0 0 0 0 trim5
+ trimb trimb trimb trimb trimb 0 vdd 0 bq_core
xbuffer loadp loadn ifp ifn nbias vdd 0 bq_buffer

* load nodes held about their common level once the operating point is found
vsweep sweep 0 dc 0
vlevel level 0 dc 0
eholdp holdp level sweep 0 0.5
eholdn holdn level sweep 0 -0.5
rholdp loadp holdp 1e12
rholdn loadn holdn 1e12

* comparator on the if outputs with its clock low, 100 ohm if load
xshiftclk 0 clkh clkb vdd vlogic 0 bq_levelshift
xcomparator ifp ifn clkh clkb cmp vdd vlogic 0 bq_comparator
xloadp ifp ifmid 0 rsil w=2u l=13.2u
xloadn ifn ifmid 0 rsil w=2u l=13.2u

.options method=gear reltol=1e-4 rshunt=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let level = (v(loadp) + v(loadn)) / 2
alter vlevel dc = level
alter rholdp = 1e-3
alter rholdn = 1e-3
echo "follower_load_v = $&level"
dc vsweep -1 1 0.005
let load = v(loadp) - v(loadn)
let output = v(ifp) - v(ifn)
wrdata follower_dc.txt load output
.endc
.end
