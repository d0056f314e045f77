buckle-quad iq pair delta-port match, 8 to 12 GHz, both quads held in one switch state
.include $ROOT/cells/bq_iq_downconverter.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/idle_logic.inc
.options method=gear reltol=1e-4 rshunt=1e12

vdd vdd 0 {vdd}
vlogic vlogic 0 {vlogic}

* rf generator, open-circuit ac 1 behind 50 ohm
vrf rfsource 0 dc 0 ac 1
rrf rfsource rf 50

* lo held: the terminated lo nodes driven dc-coupled through 50 ohm a side from 0.6 V
* either side of the common mode, in the Norton form, 12 mA beside 50 ohm to locm. The
* polyphase carries only base current at dc, so both quads take the same state.
iholdp xdut.locm xdut.lobp dc 12m
iholdn xdut.lobn xdut.locm dc 12m
rholdp xdut.lobp xdut.locm 50
rholdn xdut.lobn xdut.locm 50
rlop lop 0 50
rlon lon 0 50

* if loads, 100 ohm differential each
xloadip ifip ifimid 0 rsil w=2u l=13.2u
xloadin ifin ifimid 0 rsil w=2u l=13.2u
xloadqp ifqp ifqmid 0 rsil w=2u l=13.2u
xloadqn ifqn ifqmid 0 rsil w=2u l=13.2u

xlogici trimi0 trimi1 trimi2 trimi3 trimi4 trimi5 cmpi_clk cmpi vlogic 0 idle_logic
xlogicq trimq0 trimq1 trimq2 trimq3 trimq4 trimq5 cmpq_clk cmpq vlogic 0 idle_logic

xdut rf lop lon ifip ifin ifqp ifqn trimi0 trimi1 trimi2 trimi3 trimi4 trimi5 trimq0 trimq1 trimq2 trimq3 trimq4 trimq5
+ cmpi_clk cmpq_clk cmpi cmpq vdd vlogic 0 bq_iq_downconverter

* absolute temperature for the thermal voltage
babsolute absolute 0 v = temper + 273.15

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
* each quad's held state, read as its off units' vbe and the on to off ratio that the
* base voltage difference gives
let thermal = 1.380649e-23 * v(absolute) / 1.602177e-19
let quad_off_vbe_i_v = max(v(xdut.loin) - v(xdut.xcore.quadip), v(xdut.loin) - v(xdut.xcore.quadin))
let quad_off_vbe_q_v = max(v(xdut.loqn) - v(xdut.xcore.quadqp), v(xdut.loqn) - v(xdut.xcore.quadqn))
let quad_ratio_i = exp((v(xdut.loip) - v(xdut.loin)) / thermal)
let quad_ratio_q = exp((v(xdut.loqp) - v(xdut.loqn)) / thermal)
echo "quad_off_vbe_i_v = $&quad_off_vbe_i_v"
echo "quad_off_vbe_q_v = $&quad_off_vbe_q_v"
echo "quad_ratio_i = $&quad_ratio_i"
echo "quad_ratio_q = $&quad_ratio_q"
ac lin 41 8e9 12e9
wrdata match.txt v(rf)

* emitter network at 10 GHz
* each unit's current is read across the 55 mohm series resistor inside its coupling
* capacitor. The input resistance of a side is the real part of the impedance from the
* coupler's output into both of its units, each unit node's capacitance is the imaginary
* part of its admittance into the core, and a side's is the sum of its two units'.
ac lin 3 9.9e9 10.1e9
let unit_p1 = (v(xdut.p2) - v(xdut.xccp1.1)) / 0.055
let unit_p2 = (v(xdut.p2) - v(xdut.xccp2.1)) / 0.055
let unit_n1 = (v(xdut.p4) - v(xdut.xccn1.1)) / 0.055
let unit_n2 = (v(xdut.p4) - v(xdut.xccn2.1)) / 0.055
let omega = 2 * pi * frequency[1]
let rin_p_ohm = real(v(xdut.p2)[1] / (unit_p1[1] + unit_p2[1]))
let rin_n_ohm = real(v(xdut.p4)[1] / (unit_n1[1] + unit_n2[1]))
let node_p1_ff = 1e15 * imag(unit_p1[1] / v(xdut.inp1)[1]) / omega
let node_p2_ff = 1e15 * imag(unit_p2[1] / v(xdut.inp2)[1]) / omega
let node_n1_ff = 1e15 * imag(unit_n1[1] / v(xdut.inn1)[1]) / omega
let node_n2_ff = 1e15 * imag(unit_n2[1] / v(xdut.inn2)[1]) / omega
echo "rin_p_ohm = $&rin_p_ohm"
echo "rin_n_ohm = $&rin_n_ohm"
let node_p_ff = node_p1_ff + node_p2_ff
let node_n_ff = node_n1_ff + node_n2_ff
echo "node_p_ff = $&node_p_ff"
echo "node_n_ff = $&node_n_ff"
echo "node_p1_ff = $&node_p1_ff"
echo "node_p2_ff = $&node_p2_ff"
echo "node_n1_ff = $&node_n1_ff"
echo "node_n2_ff = $&node_n2_ff"
.endc
.end
