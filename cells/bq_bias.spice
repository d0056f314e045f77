.subckt bq_bias nbias cbb locm vdd gnd

* ptat core
* mn1 and mn2 hold both hbt collectors near one vbe. a collector left at the
* mirror gate would see about 1.9 V vce at fast_hot.
xmp1 cascode mirror vdd vdd sg13_hv_pmos w=80u l=2u ng=8 ; long l for match, wide for the locm source headroom
xmp2 mirror mirror vdd vdd sg13_hv_pmos w=80u l=2u ng=8 ; same as mp1
xmn1 cascode cascode base gnd sg13_hv_nmos w=20u l=1u ng=2 ; low vgs, mp1 headroom at slow_cold
xmn2 mirror cascode collector gnd sg13_hv_nmos w=20u l=1u ng=2 ; matches mn1
xq1 base base gnd gnd npn13G2 Nx=1 ; 1 unit
xq2a collector base emitter gnd npn13G2 Nx=1 ; 8 units against q1
xq2b collector base emitter gnd npn13G2 Nx=1
xq2c collector base emitter gnd npn13G2 Nx=1
xq2d collector base emitter gnd npn13G2 Nx=1
xq2e collector base emitter gnd npn13G2 Nx=1
xq2f collector base emitter gnd npn13G2 Nx=1
xq2g collector base emitter gnd npn13G2 Nx=1
xq2h collector base emitter gnd npn13G2 Nx=1
xrptat emitter gnd gnd rsil w=1u l=163u ; 1.1 kohm, 50 uA at 27 C

* start-up
* the core also rests at zero current. the kick device pulls the mirror gates
* down until nbias rises, then sits at vgs = 0.
xmsp startup gnd vdd vdd sg13_hv_pmos w=0.5u l=20u ng=1 ; weak pull-up, under 1 uA
xmsn startup nbias gnd gnd sg13_hv_nmos w=2u l=1u ng=1 ; overrides the pull-up
xmsk mirror startup gnd gnd sg13_hv_nmos w=1u l=1u ng=1 ; kick, limited by mp2

* nbias reference
xmp3 nbias mirror vdd vdd sg13_hv_pmos w=80u l=2u ng=8 ; 1:1 with the core
xmnref nbias nbias gnd gnd sg13_hv_nmos w=4u l=1u ng=1 ; reference for every sink

* cb base replica
* a vbe multiplier over a ptat drop holds cbb near 1.41 V, so the emitter nodes sit
* at a constant plus a ptat part and rise with the sinks' saturation voltage
xmp4 cbb mirror vdd vdd sg13_hv_pmos w=160u l=2u ng=16 ; 100 uA, 2x the core
xqa cbb tapc emitc gnd npn13G2 Nx=1 ; multiplier of 1.27
xrtopc cbb tapc gnd rppd w=0.5u l=20.25u ; 0.27 of rbotc
xrbotc tapc emitc gnd rppd w=0.5u l=75u ; about 20 uA of divider current
xrpc emitc gnd gnd rsil w=1u l=630u ; 0.42 V ptat drop, tracks xrptat

* lo common-mode replica
* a multiplier of 1.84 over a ptat drop holds locm near 2.0 V at every corner. the
* diode in its collector keeps the multiplier's own vce near 0.75 V.
xmp5 locm mirror vdd vdd sg13_hv_pmos w=160u l=2u ng=16 ; 100 uA, 2x the core
xqd locm locm collectl gnd npn13G2 Nx=1 ; takes one vbe off xqb
xqb collectl tapl emitl gnd npn13G2 Nx=1 ; multiplier of 1.84
xrtopl locm tapl gnd rppd w=0.5u l=63u ; 0.84 of rbotl
xrbotl tapl emitl gnd rppd w=0.5u l=75u
xrpl emitl gnd gnd rsil w=1u l=851u ; 0.56 V ptat drop

* decoupling
xcnbias nbias gnd cap_cmim w=30u l=30u ; 1.35 pF
xccbb cbb gnd cap_cmim w=60u l=60u ; 5.4 pF, rf ground for the cb bases
xclocm locm gnd cap_cmim w=60u l=60u ; 5.4 pF, lo common mode
.ends bq_bias
