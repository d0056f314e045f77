core block, coupler and core with the quad held in one state

vdd vdd 0 {vdd}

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

* stand-in bias
* cbb and locm follow the first-cut headroom values through temperature,
* so each corner gets exactly its own value.
bref 0 nbias i = 50u * (temper + 273.15) / 300.15
xmref nbias nbias 0 0 sg13_hv_nmos w=4u l=1u ng=1
bcbb cbb 0 v = temper < 27 ? 1.13 + (27 - temper) * 0.09 / 67 : 1.13 - (temper - 27) * 0.06 / 58
blocm locm 0 v = temper < 27 ? 1.96 + (27 - temper) * 0.19 / 67 : 1.96 - (temper - 27) * 0.12 / 58

* lo held, lobp on
blop lop 0 v = v(locm) + 0.3
blon lon 0 v = v(locm) - 0.3
rlop lop lobp 50
rlon lon lobn 50

* follower input estimate
cloadp loadp 0 50f
cloadn loadn 0 50f

* code 100000
xcore inp inn cbb lobp lobn loadp loadn nbias 0 0 0 0 0 vdd vdd vdd vdd vdd vdd 0 vdd 0 bq_core

.control
op
let tail_p_ma = @n.xcore.xmsinkp.nsg13_hv_nmos[ids] * 1e3
let tail_n_ma = @n.xcore.xmsinkn.nsg13_hv_nmos[ids] * 1e3
echo "tail_p_ma = $&tail_p_ma"
echo "tail_n_ma = $&tail_n_ma"

let on = @q.xcore.xqpp1.qnpn13g2[ic] + @q.xcore.xqpp2.qnpn13g2[ic] + @q.xcore.xqnp1.qnpn13g2[ic] + @q.xcore.xqnp2.qnpn13g2[ic]
let off = @q.xcore.xqpn1.qnpn13g2[ic] + @q.xcore.xqpn2.qnpn13g2[ic] + @q.xcore.xqnn1.qnpn13g2[ic] + @q.xcore.xqnn2.qnpn13g2[ic]
let quad_ratio = abs(on / off)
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
