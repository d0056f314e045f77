.subckt bq_lo_amplifier inp inn outp outn nbias vdd gnd

* common-mode drop
* the shared strip carries the whole tail, so the outputs sit one ptat drop below vdd,
* near locm at every corner, while the differential load is the two side strips alone
xrcommon vdd top gnd rsil w=4u l=130u ; 237 ohm, 0.38 V at 1.6 mA
xctop top gnd cap_cmim w=30u l=30u ; 1.35 pF, rf ground

* loads
xrloadp top outp gnd rppd w=3.4u l=1.74u ; 153 ohm, rppd so that the swing follows the tail alone at slow_cold
xrloadn top outn gnd rppd w=3.4u l=1.74u

* pair
* the pair limits from about -6 dbm of lo, so the drive at the quad bases moves less than
* the lo level. more units a side did not lower the quadrature spread, since their
* collector capacitance grows with them.
xqp1 outn inp tail gnd npn13G2 Nx=1 ; two units a side, 0.4 mA each at rest
xqp2 outn inp tail gnd npn13G2 Nx=1
xqn1 outp inn tail gnd npn13G2 Nx=1
xqn2 outp inn tail gnd npn13G2 Nx=1

* tail
xmtail tail nbias gnd gnd sg13_hv_nmos w=128u l=1u ng=16 ; 8x reference, 1.6 mA at 27 c
.ends bq_lo_amplifier
