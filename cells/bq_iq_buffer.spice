.subckt bq_iq_buffer inp inn outp outn nbias vdd gnd

* local sink reference
* the pull-down's capacitors pass the outputs' common-mode rise during the supply ramp
* to the sinks' gates, and through the gate resistors that charge held nbias above the
* start-up's threshold before the ptat core ran. the gates therefore sit at a reference
* of their own, mirrored from nbias, and nbias sees gates only.
xmbk bk nbias gnd gnd sg13_hv_nmos w=2u l=1u ng=1 ; half a reference finger, 25 uA, within the 14.8 mA nominal
xmbp bk bk vdd vdd sg13_hv_pmos w=10u l=2u ng=1 ; pmos diode at 25 uA
xmbm nsink bk vdd vdd sg13_hv_pmos w=10u l=2u ng=1 ; 1:1, 25 uA into the local diode
xmbd nsink nsink gnd gnd sg13_hv_nmos w=2u l=1u ng=1 ; half a reference finger: the sinks are 88x it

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
xmp outp gatep gnd gnd sg13_hv_nmos w=176u l=1u ng=22 ; 11x reference, 2.2 mA at 27 C, paid for by the lo amplifiers

* negative side
xqn1 collector inn outn gnd npn13G2 Nx=1 ; 5 units, 0.6 mA each
xqn2 collector inn outn gnd npn13G2 Nx=1
xqn3 collector inn outn gnd npn13G2 Nx=1
xqn4 collector inn outn gnd npn13G2 Nx=1
xqn5 collector inn outn gnd npn13G2 Nx=1
xmn outn gaten gnd gnd sg13_hv_nmos w=176u l=1u ng=22 ; 11x reference, 2.2 mA at 27 C, paid for by the lo amplifiers

* active pull-down
* each sink's gate takes the opposite output through a capacitor, so the side that falls
* sinks more and the side that rises sinks less: the sinks carry most of the load's
* if current and the followers stay class a well past the 1 dB compression point on
* 2.2 mA. At dc the gates sit at nsink, so the bias and the offset are the class a
* followers'. The coupling is positive feedback for the differential signal, through
* two follower output impedances of a few tens of ohms, and negative for the common mode.
xcgp outn gatep cap_cmim w=50u l=50u ; 3.75 pF, five times the sink's gate with its miller part: 84% of the output reaches it at 100 mhz
xcgn outp gaten cap_cmim w=50u l=50u
xrgp nsink gatep gnd rppd w=1u l=12u ; 3.2 kohm, 14 ns with the capacitors: a calibration step settles within one 50 ns sar period, 11 mhz corner
xrgn nsink gaten gnd rppd w=1u l=12u
.ends bq_iq_buffer
