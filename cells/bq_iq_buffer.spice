.subckt bq_iq_buffer inp inn outp outn nbias vdd gnd

* collector resistor
* both sides share one resistor, so the differential if current leaves the
* collector node still and the peak vce grows by the output swing alone.
xrcollector vdd collector gnd rsil w=20u l=126u ; 44 ohm, the single buffer's 0.28 V drop at 6.4 mA
xccollector collector gnd cap_cmim w=50u l=50u ; 3.75 pF, rf decoupling

* positive side
xqp1 collector inp outp gnd npn13G2 Nx=1 ; 5 units, 0.64 mA each
xqp2 collector inp outp gnd npn13G2 Nx=1
xqp3 collector inp outp gnd npn13G2 Nx=1
xqp4 collector inp outp gnd npn13G2 Nx=1
xqp5 collector inp outp gnd npn13G2 Nx=1
xmp outp nbias gnd gnd sg13_hv_nmos w=256u l=1u ng=32 ; 64x reference, 3.2 mA at 27 C

* negative side
xqn1 collector inn outn gnd npn13G2 Nx=1 ; 5 units, 0.64 mA each
xqn2 collector inn outn gnd npn13G2 Nx=1
xqn3 collector inn outn gnd npn13G2 Nx=1
xqn4 collector inn outn gnd npn13G2 Nx=1
xqn5 collector inn outn gnd npn13G2 Nx=1
xmn outn nbias gnd gnd sg13_hv_nmos w=256u l=1u ng=32 ; 64x reference, 3.2 mA at 27 C
.ends bq_iq_buffer
