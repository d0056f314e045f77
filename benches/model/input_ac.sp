model block: rf current transfer of coupler and input pair at 10 GHz, quad held
vdd vdd 0 {vdd}
xbias nbias cbb locm vdd 0 bq_bias

* rf source and coupler, as in the wrapper
vrf source 0 dc 0 ac 1
rrf source delta 50
xcoupler delta sigma p2 p4 0 bq_coupler
xrsigma sigma 0 0 rsil w=2u l=13.2u
xccp p2 inp cap_cmim w=36u l=36u
xccn p4 inn cap_cmim w=36u l=36u
cplatep p2 0 10f
cplaten p4 0 10f

* test current into the emitter nodes in antiphase, for the collector current that a
* known emitter current gives
iinjp 0 inp dc 0 ac 0
iinjn 0 inn dc 0 ac 0 180

* lo held, lobp on, in the norton form of 0.3 V behind 50 ohm
iholdp locm lobp dc 6m
iholdn lobn locm dc 6m
rholdp lobp locm 50
rholdn lobn locm 50

* load nodes shorted for ac through sense sources, so each carries the collector current
vsensep loadp shortp 0
vsensen loadn shortn 0
cshortp shortp 0 1
cshortn shortn 0 1

* dac off
xcore inp inn cbb lobp lobn loadp loadn nbias 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 bq_core

.options method=gear reltol=1e-4 rshunt=1e12

.control
set num_threads=1
ac lin 3 9.9g 10.1g
let collector = (i(vsensep) - i(vsensen)) / 2
let collector_ma = abs(collector[1]) * 1e3
let collector_deg = 180 / pi * cph(collector)[1]
echo "collector_ma = $&collector_ma"
echo "collector_deg = $&collector_deg"

alter @vrf[acmag] = 0
alter @iinjp[acmag] = 1
alter @iinjn[acmag] = 1
ac lin 3 9.9g 10.1g
let injected = (i(vsensep) - i(vsensen)) / 2
let injection_transfer = abs(injected[1])
echo "injection_transfer = $&injection_transfer"
.endc
.end
