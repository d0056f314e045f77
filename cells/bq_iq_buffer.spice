.subckt bq_iq_buffer inp inn outp outn nbias vdd gnd

* collector resistor
* both sides share one resistor, so the differential if current leaves the
* collector node still and the peak vce grows by the output swing alone.
xrcollector vdd collector gnd rsil w=20u l=134u ; 47 ohm, the single buffer's 0.28 V drop at 6.0 mA
xccollector collector gnd cap_cmim w=50u l=50u ; 3.75 pF, rf decoupling

* positive side
xqp1 collector inp outp gnd npn13G2 Nx=1 ; 5 units, 0.6 mA each
xqp2 collector inp outp gnd npn13G2 Nx=1
xqp3 collector inp outp gnd npn13G2 Nx=1
xqp4 collector inp outp gnd npn13G2 Nx=1
xqp5 collector inp outp gnd npn13G2 Nx=1
xmp outp nbias gnd gnd sg13_hv_nmos w=176u l=1u ng=22 ; 11x reference, 2.2 mA at 27 C, paid for by the lo amplifiers

* negative side
xqn1 collector inn outn gnd npn13G2 Nx=1 ; 5 units, 0.6 mA each
xqn2 collector inn outn gnd npn13G2 Nx=1
xqn3 collector inn outn gnd npn13G2 Nx=1
xqn4 collector inn outn gnd npn13G2 Nx=1
xqn5 collector inn outn gnd npn13G2 Nx=1
xmn outn nbias gnd gnd sg13_hv_nmos w=176u l=1u ng=22 ; 11x reference, 2.2 mA at 27 C, paid for by the lo amplifiers
.ends bq_iq_buffer
