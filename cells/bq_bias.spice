.subckt bq_bias nbias cbb locm vdd gnd

* ptat core
* mn1 and mn2 hold both hbt collectors near one vbe. a collector left at the
* mirror gate would see about 1.9 V vce at fast_hot.
xmp1 cascode mirror vdd vdd sg13_hv_pmos w=20u l=2u ng=2 ; long l for mirror match
xmp2 mirror mirror vdd vdd sg13_hv_pmos w=20u l=2u ng=2 ; same as mp1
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
xmp3 nbias mirror vdd vdd sg13_hv_pmos w=20u l=2u ng=2 ; 1:1 with the core
xmnref nbias nbias gnd gnd sg13_hv_nmos w=4u l=1u ng=1 ; reference for every sink

* cbb and locm replica
* cbb comes from a vbe multiplier, not a diode over a resistor. a ptat drop
* under the diode cancels the vbe slope that cbb has to follow.
xmp4 locm mirror vdd vdd sg13_hv_pmos w=100u l=2u ng=10 ; 250 uA, 0.28 V headroom at slow_cold
xqb locm locm cbb gnd npn13G2 Nx=1 ; quad vbe above cbb
xqa cbb tap gnd gnd npn13G2 Nx=1 ; shunt, vce 1.22 V at slow_cold
xrtop cbb tap gnd rsil w=0.5u l=280u ; sets cbb = 1.42 vbe
xrbot tap gnd gnd rsil w=0.5u l=669u ; 9.4 kohm, about 90 uA divider

* decoupling
xcnbias nbias gnd cap_cmim w=30u l=30u ; 1.35 pF
xccbb cbb gnd cap_cmim w=60u l=60u ; 5.4 pF, rf ground for the cb bases
xclocm locm gnd cap_cmim w=60u l=60u ; 5.4 pF, lo common mode
.ends bq_bias
