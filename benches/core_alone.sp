core alone: emitter nodes at 10 GHz with the quad held, with its own bias and followers
vdd vdd 0 {vdd}
xbias nbias cbb locm vdd 0 bq_bias

* rf drive in antiphase through the coupling capacitors, 50 ohm a side
vrfp sourcep 0 dc 0 ac 1
vrfn sourcen 0 dc 0 ac 1 180
rrfp sourcep platep 50
rrfn sourcen platen 50
xccp platep capp cap_cmim w=36u l=36u
xccn platen capn cap_cmim w=36u l=36u
vsensep capp inp 0
vsensen capn inn 0

* lo held, lobp on, in the norton form of 0.3 V behind 50 ohm
iholdp locm lobp dc 6m
iholdn lobn locm dc 6m
rholdp lobp locm 50
rholdn lobn locm 50

* followers into the 100 ohm if load
xbuffer loadp loadn ifp ifn nbias vdd 0 bq_buffer
xifp ifp ifmid 0 rsil w=2u l=13.2u
xifn ifn ifmid 0 rsil w=2u l=13.2u

* code 100000
xcore inp inn cbb lobp lobn loadp loadn nbias 0 0 0 0 0 vdd vdd vdd vdd vdd vdd 0 vdd 0 bq_core

.options method=gear reltol=1e-4 rshunt=1e12

.control
set num_threads=1
op
ac lin 3 9.9g 10.1g
let zp = v(inp) / i(vsensep)
let zn = v(inn) / i(vsensen)
let rin_p_ohm = real(zp[1])
let rin_n_ohm = real(zn[1])
let node_p_ff = imag(1 / zp[1]) / (2 * pi * 10e9) * 1e15
let node_n_ff = imag(1 / zn[1]) / (2 * pi * 10e9) * 1e15
echo "rin_p_ohm = $&rin_p_ohm"
echo "rin_n_ohm = $&rin_n_ohm"
echo "node_p_ff = $&node_p_ff"
echo "node_n_ff = $&node_n_ff"
.endc
.end
