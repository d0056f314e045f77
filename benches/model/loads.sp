model block: load nodes, followers into the 100 ohm if load, offset and trim step
vdd vdd 0 {vdd}
vlogic vlogic 0 {vlogic}
xbias nbias cbb locm vdd 0 bq_bias

* rf port terminated through the coupler as in the wrapper
rrf delta 0 50
xcoupler delta sigma p2 p4 0 bq_coupler
xrsigma sigma 0 0 rsil w=2u l=13.2u
xccp p2 inp cap_cmim w=36u l=36u
xccn p4 inn cap_cmim w=36u l=36u
cplatep p2 0 10f
cplaten p4 0 10f

* lo at rest, both quad bases at the common mode through the wrapper's termination
xtermp lobp locm 0 rsil w=2u l=13.2u
xtermn lobn locm 0 rsil w=2u l=13.2u

* dac code at the shifted levels, 100000 to start
vtrim0 trim0 0 dc 0
vtrim1 trim1 0 dc 0
vtrim2 trim2 0 dc 0
vtrim3 trim3 0 dc 0
vtrim4 trim4 0 dc 0
vtrim5 trim5 0 dc {vdd}
vtrimb0 trimb0 0 dc {vdd}
vtrimb1 trimb1 0 dc {vdd}
vtrimb2 trimb2 0 dc {vdd}
vtrimb3 trimb3 0 dc {vdd}
vtrimb4 trimb4 0 dc {vdd}
vtrimb5 trimb5 0 dc 0

* test current into loadp and out of loadn
iload loadn loadp dc 0 ac 1

xcore inp inn cbb lobp lobn loadp loadn nbias trim0 trim1 trim2 trim3 trim4 trim5
+ trimb0 trimb1 trimb2 trimb3 trimb4 trimb5 vdd 0 bq_core
xbuffer loadp loadn ifp ifn nbias vdd 0 bq_buffer

* comparator on the if outputs with its clock low, wire estimates, 100 ohm if load
xshiftclk 0 clkh clkb vdd vlogic 0 bq_levelshift
xcomparator ifp ifn clkh clkb cmp vdd vlogic 0 bq_comparator
cifp ifp 0 20f
cifn ifn 0 20f
xloadp ifp ifmid 0 rsil w=2u l=13.2u
xloadn ifn ifmid 0 rsil w=2u l=13.2u

.options method=gear reltol=1e-4 rshunt=1e12

.control
set num_threads=1
op
set level = "$&v(vdd)"
let offset_mv = 1e3 * (v(ifp) - v(ifn))
let if_common_v = (v(ifp) + v(ifn)) / 2
echo "offset_mv = $&offset_mv"
echo "if_common_v = $&if_common_v"

* code 000000
alter vtrim5 dc = 0
alter vtrimb5 dc = $level
op
let code_low_mv = 1e3 * (v(ifp) - v(ifn))
echo "code_low_mv = $&code_low_mv"

* code 111111
alter vtrim0 dc = $level
alter vtrim1 dc = $level
alter vtrim2 dc = $level
alter vtrim3 dc = $level
alter vtrim4 dc = $level
alter vtrim5 dc = $level
alter vtrimb0 dc = 0
alter vtrimb1 dc = 0
alter vtrimb2 dc = 0
alter vtrimb3 dc = 0
alter vtrimb4 dc = 0
alter vtrimb5 dc = 0
op
let code_high_mv = 1e3 * (v(ifp) - v(ifn))
echo "code_high_mv = $&code_high_mv"

* back to 100000 for the small-signal run
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = 0
alter vtrim4 dc = 0
alter vtrimb0 dc = $level
alter vtrimb1 dc = $level
alter vtrimb2 dc = $level
alter vtrimb3 dc = $level
alter vtrimb4 dc = $level
ac dec 1 1e6 1e9
let load = v(loadp) - v(loadn)
let output = v(ifp) - v(ifn)
let load_low_ohm = abs(load[0])
let load_if_real = real(load[2])
let load_if_imag = imag(load[2])
let follower_gain = abs(output[2] / load[2])
echo "load_low_ohm = $&load_low_ohm"
echo "load_if_real = $&load_if_real"
echo "load_if_imag = $&load_if_imag"
echo "follower_gain = $&follower_gain"
.endc
.end
