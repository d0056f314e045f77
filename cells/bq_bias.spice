.subckt bq_bias nbias cbb locm vdd gnd

* ptat core
* mn1 and mn2 hold both hbt collectors near one vbe. a collector left at the
* mirror gate would see about 1.9 V vce at fast_hot.
xmp1 cascode mirror vdd vdd sg13_hv_pmos w=320u l=2u ng=32 ; 4x mp2, the q1 branch at 200 uA
xmp2 mirror mirror vdd vdd sg13_hv_pmos w=80u l=2u ng=8 ; long l for match, wide for the locm source headroom
xmn1 cascode cascode base gnd sg13_hv_nmos w=1280u l=1u ng=128 ; 4x mn2 at 4x its current
xmn2 mirror cascode collector gnd sg13_hv_nmos w=320u l=1u ng=32 ; 0.4 mV of offset, low vgs for mp1 headroom

* ptat units
* the kit draws one 10% area factor per npn13G2 instance whatever its nx, so every
* unit is its own instance and the spread of delta-vbe falls with their count. q1 runs
* at 16x the density of q2 (4x the current, a quarter of the units), about 74 mV of delta-vbe.
* the 40 units will sit in a 4 x 10 array inside a ring of dummies: q1 at columns 4
* and 7 of rows 1 and 4 and at columns 2 and 9 of rows 2 and 3, point-symmetric about
* the centre, and q2 in the other 32 places, so both groups share one centroid.
xq1_1 base base gnd gnd npn13G2 Nx=1 ; 8 units at 25 uA
xq1_2 base base gnd gnd npn13G2 Nx=1
xq1_3 base base gnd gnd npn13G2 Nx=1
xq1_4 base base gnd gnd npn13G2 Nx=1
xq1_5 base base gnd gnd npn13G2 Nx=1
xq1_6 base base gnd gnd npn13G2 Nx=1
xq1_7 base base gnd gnd npn13G2 Nx=1
xq1_8 base base gnd gnd npn13G2 Nx=1
xq2_1 collector base emitter gnd npn13G2 Nx=1 ; 32 units at 1.56 uA, q1 at 16x their density
xq2_2 collector base emitter gnd npn13G2 Nx=1
xq2_3 collector base emitter gnd npn13G2 Nx=1
xq2_4 collector base emitter gnd npn13G2 Nx=1
xq2_5 collector base emitter gnd npn13G2 Nx=1
xq2_6 collector base emitter gnd npn13G2 Nx=1
xq2_7 collector base emitter gnd npn13G2 Nx=1
xq2_8 collector base emitter gnd npn13G2 Nx=1
xq2_9 collector base emitter gnd npn13G2 Nx=1
xq2_10 collector base emitter gnd npn13G2 Nx=1
xq2_11 collector base emitter gnd npn13G2 Nx=1
xq2_12 collector base emitter gnd npn13G2 Nx=1
xq2_13 collector base emitter gnd npn13G2 Nx=1
xq2_14 collector base emitter gnd npn13G2 Nx=1
xq2_15 collector base emitter gnd npn13G2 Nx=1
xq2_16 collector base emitter gnd npn13G2 Nx=1
xq2_17 collector base emitter gnd npn13G2 Nx=1
xq2_18 collector base emitter gnd npn13G2 Nx=1
xq2_19 collector base emitter gnd npn13G2 Nx=1
xq2_20 collector base emitter gnd npn13G2 Nx=1
xq2_21 collector base emitter gnd npn13G2 Nx=1
xq2_22 collector base emitter gnd npn13G2 Nx=1
xq2_23 collector base emitter gnd npn13G2 Nx=1
xq2_24 collector base emitter gnd npn13G2 Nx=1
xq2_25 collector base emitter gnd npn13G2 Nx=1
xq2_26 collector base emitter gnd npn13G2 Nx=1
xq2_27 collector base emitter gnd npn13G2 Nx=1
xq2_28 collector base emitter gnd npn13G2 Nx=1
xq2_29 collector base emitter gnd npn13G2 Nx=1
xq2_30 collector base emitter gnd npn13G2 Nx=1
xq2_31 collector base emitter gnd npn13G2 Nx=1
xq2_32 collector base emitter gnd npn13G2 Nx=1
* xrptat sets the core 0.5% above 50 uA at 27 C. units this small run about 0.5% steeper
* over temperature, and the cb units' input resistance needs the full current at slow_cold.
xrptat emitter gnd gnd rsil w=1u l=214u ; 1.47 kohm

* start-up
* the core also rests at zero current. the kick device pulls the mirror gates
* down until nbias rises, then sits at vgs = 0.
xmsp startup gnd vdd vdd sg13_hv_pmos w=0.5u l=20u ng=1 ; weak pull-up, under 1 uA
xmsn startup nbias gnd gnd sg13_hv_nmos w=2u l=1u ng=1 ; overrides the pull-up
xmsk mirror startup gnd gnd sg13_hv_nmos w=1u l=1u ng=1 ; kick, limited by mp2

* locm hold
* the quad's collectors follow vdd through their loads while the core is still off, so
* locm is pulled up to vdd until the core runs: the quad bases lift its emitters and
* keep every npn13G2 below 1.5 V through the ramp. run rises as the core's current
* comes up, about a fifth of it at typical, and the hold then sits near vgs = 0.
xmrun run mirror vdd vdd sg13_hv_pmos w=20u l=2u ng=2 ; 12.5 uA in saturation, 7 uA into xrrun at 27 C
xrrun run gnd gnd rhigh w=0.5u l=110u ; 360 kohm, holds run at ground without vdd
xmhold locm run vdd vdd sg13_hv_pmos w=40u l=0.5u ng=4 ; charges xclocm faster than vdd rises from 0.9 V at ss, -40 C

* nbias reference
xmp3 nbias mirror vdd vdd sg13_hv_pmos w=320u l=2u ng=32 ; 4x the core, 200 uA
xmnref nbias nbias gnd gnd sg13_hv_nmos w=16u l=1u ng=4 ; reference for every sink, 4 um fingers at 50 uA each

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
