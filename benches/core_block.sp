core block, coupler and core with the quad held in one state

vdd vdd 0 {vdd}
xbias nbias cbb locm vdd 0 bq_bias

* rf source and coupler
vrf source 0 dc 0 ac 1
rrf source delta 50
xcoupler delta sigma p2 p4 0 bq_coupler
xrsigma sigma 0 0 rsil w=2u l=13.2u

* coupling caps as in the wrapper, with a plate and wire estimate
xccp p2 capp cap_cmim w=36u l=36u
xccn p4 capn cap_cmim w=36u l=36u
cplatep p2 0 10f
cplaten p4 0 10f
vsensep capp inp 0
vsensen capn inn 0

* lo held, lobp on, in the norton form of 0.3 V behind 50 ohm
iholdp locm lobp dc 6m
iholdn lobn locm dc 6m
rholdp lobp locm 50
rholdn lobn locm 50

* follower input estimate
cloadp loadp 0 50f
cloadn loadn 0 50f

* code 100000
xcore inp inn cbb lobp lobn loadp loadn nbias 0 0 0 0 0 vdd vdd vdd vdd vdd vdd 0 vdd 0 bq_core

.options method=gear reltol=1e-4 rshunt=1e12

* absolute temperature for the thermal voltage
babsolute absolute 0 v = temper + 273.15

.control
set num_threads=1
op
let tail_p_ma = -1000 * (@q.xcore.xqinp1.qnpn13g2[ie] + @q.xcore.xqinp2.qnpn13g2[ie])
let tail_n_ma = -1000 * (@q.xcore.xqinn1.qnpn13g2[ie] + @q.xcore.xqinn2.qnpn13g2[ie])
echo "tail_p_ma = $&tail_p_ma"
echo "tail_n_ma = $&tail_n_ma"

* the quad units lose their names in the extracted core, so the held state is read as the
* off units' vbe and the on to off ratio that their vbe difference gives
let quad_off_vbe_v = max(v(lobn) - v(xcore.quadp), v(lobn) - v(xcore.quadn))
let quad_ratio = exp((v(lobp) - v(lobn)) / (1.380649e-23 * v(absolute) / 1.602177e-19))
echo "quad_off_vbe_v = $&quad_off_vbe_v"
echo "quad_ratio = $&quad_ratio"

let vce = vector(6)
let vce[0] = v(loadp) - v(xcore.quadp)
let vce[1] = v(loadn) - v(xcore.quadp)
let vce[2] = v(loadp) - v(xcore.quadn)
let vce[3] = v(loadn) - v(xcore.quadn)
let vce[4] = v(xcore.quadp) - min(v(xcore.emitp1), v(xcore.emitp2))
let vce[5] = v(xcore.quadn) - min(v(xcore.emitn1), v(xcore.emitn2))
let vce_max_v = vecmax(vce)
echo "vce_max_v = $&vce_max_v"
let load_v = v(loadp)
let emitter_v = v(inp)
let quad_v = v(xcore.quadp)
echo "load_v = $&load_v"
echo "emitter_v = $&emitter_v"
echo "quad_v = $&quad_v"

ac lin 41 8g 12g
let s11 = db(2 * v(delta) / v(source) - 1)
let s11_db = vecmax(s11)
let s11_8g_db = s11[0]
let s11_12g_db = s11[40]
echo "s11_db = $&s11_db"
echo "s11_8g_db = $&s11_8g_db"
echo "s11_12g_db = $&s11_12g_db"

* emitter node at 10 GHz
let zin = v(inp) / i(vsensep)
let rin_ohm = real(zin[20])
let xin_ohm = imag(zin[20])
echo "rin_ohm = $&rin_ohm"
echo "xin_ohm = $&xin_ohm"
let yin = 1 / zin[20]
let rpar_ohm = 1 / real(yin)
let node_ff = imag(yin) / (2 * pi * 10e9) * 1e15
echo "rpar_ohm = $&rpar_ohm"
echo "node_ff = $&node_ff"
.endc
.end
