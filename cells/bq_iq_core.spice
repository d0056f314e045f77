.subckt bq_iq_core inp1 inp2 inn1 inn2 cbb loip loin loqp loqn loadip loadin loadqp loadqn nbias
+ trimi0 trimi1 trimi2 trimi3 trimi4 trimi5 trimib0 trimib1 trimib2 trimib3 trimib4 trimib5
+ trimq0 trimq1 trimq2 trimq3 trimq4 trimq5 trimqb0 trimqb1 trimqb2 trimqb3 trimqb4 trimqb5 vdd gnd

* common-base input pair
* unit 1 of each side feeds the i quad and unit 2 the q quad, diagonal in the 2 x 2.
* every unit has its own input port and coupling capacitor, so no dc path joins two
* units and their currents are set by their own sinks, not by their vbe. a unit is two
* instances, so that their area factors average.
xqinp1a quadip cbb emitp1a gnd npn13G2 Nx=1 ; 0.25 mA, i path
xqinp1b quadip cbb emitp1b gnd npn13G2 Nx=1
xqinp2a quadqp cbb emitp2a gnd npn13G2 Nx=1 ; 0.25 mA, q path
xqinp2b quadqp cbb emitp2b gnd npn13G2 Nx=1
xqinn1a quadin cbb emitn1a gnd npn13G2 Nx=1
xqinn1b quadin cbb emitn1b gnd npn13G2 Nx=1
xqinn2a quadqn cbb emitn2a gnd npn13G2 Nx=1
xqinn2b quadqn cbb emitn2b gnd npn13G2 Nx=1
xrep1a emitp1a inp1 gnd rsil w=2u l=27u ; 98 ohm an instance, rin 55 to 60 ohm a side
xrep1b emitp1b inp1 gnd rsil w=2u l=27u
xrep2a emitp2a inp2 gnd rsil w=2u l=27u
xrep2b emitp2b inp2 gnd rsil w=2u l=27u
xren1a emitn1a inn1 gnd rsil w=2u l=27u
xren1b emitn1b inn1 gnd rsil w=2u l=27u
xren2a emitn2a inn2 gnd rsil w=2u l=27u
xren2b emitn2b inn2 gnd rsil w=2u l=27u
xccbb cbb gnd cap_cmim w=26u l=26u ; 1 pF, rf ground at the bases

* tail sinks, one an instance
* each sits behind its strip, which keeps its drain capacitance off the input node and
* its drain clear of the strip's drop
xmsinkp1a emitp1a nbias gnd gnd sg13_hv_nmos w=21.5u l=1u ng=2 ; a quarter of the single core's sink a side
xmsinkp1b emitp1b nbias gnd gnd sg13_hv_nmos w=21.5u l=1u ng=2
xmsinkp2a emitp2a nbias gnd gnd sg13_hv_nmos w=21.5u l=1u ng=2
xmsinkp2b emitp2b nbias gnd gnd sg13_hv_nmos w=21.5u l=1u ng=2
xmsinkn1a emitn1a nbias gnd gnd sg13_hv_nmos w=21.5u l=1u ng=2
xmsinkn1b emitn1b nbias gnd gnd sg13_hv_nmos w=21.5u l=1u ng=2
xmsinkn2a emitn2a nbias gnd gnd sg13_hv_nmos w=21.5u l=1u ng=2
xmsinkn2b emitn2b nbias gnd gnd sg13_hv_nmos w=21.5u l=1u ng=2

* i quad
xquadipp loadip loip quadip gnd npn13G2 Nx=1 ; one unit a device
xquadipn loadin loin quadip gnd npn13G2 Nx=1
xquadinp loadin loip quadin gnd npn13G2 Nx=1
xquadinn loadip loin quadin gnd npn13G2 Nx=1

* q quad
xquadqpp loadqp loqp quadqp gnd npn13G2 Nx=1 ; one unit a device
xquadqpn loadqn loqn quadqp gnd npn13G2 Nx=1
xquadqnp loadqn loqp quadqn gnd npn13G2 Nx=1
xquadqnn loadqp loqn quadqn gnd npn13G2 Nx=1

* i loads
xrlip1 vdd loadip1 gnd rsil w=2u l=31u ; 8 x 112 ohm, twice the single core at half its current
xrlip2 loadip1 loadip2 gnd rsil w=2u l=31u
xrlip3 loadip2 loadip3 gnd rsil w=2u l=31u
xrlip4 loadip3 loadip4 gnd rsil w=2u l=31u
xrlip5 loadip4 loadip5 gnd rsil w=2u l=31u
xrlip6 loadip5 loadip6 gnd rsil w=2u l=31u
xrlip7 loadip6 loadip7 gnd rsil w=2u l=31u
xrlip8 loadip7 loadip gnd rsil w=2u l=31u
xrlin1 vdd loadin1 gnd rsil w=2u l=31u
xrlin2 loadin1 loadin2 gnd rsil w=2u l=31u
xrlin3 loadin2 loadin3 gnd rsil w=2u l=31u
xrlin4 loadin3 loadin4 gnd rsil w=2u l=31u
xrlin5 loadin4 loadin5 gnd rsil w=2u l=31u
xrlin6 loadin5 loadin6 gnd rsil w=2u l=31u
xrlin7 loadin6 loadin7 gnd rsil w=2u l=31u
xrlin8 loadin7 loadin gnd rsil w=2u l=31u
xcfip vdd loadip cap_cmim w=9u l=9u ; 0.125 pF, same pole as the single core
xcfin vdd loadin cap_cmim w=9u l=9u

* q loads
xrlqp1 vdd loadqp1 gnd rsil w=2u l=31u ; 8 x 112 ohm, twice the single core at half its current
xrlqp2 loadqp1 loadqp2 gnd rsil w=2u l=31u
xrlqp3 loadqp2 loadqp3 gnd rsil w=2u l=31u
xrlqp4 loadqp3 loadqp4 gnd rsil w=2u l=31u
xrlqp5 loadqp4 loadqp5 gnd rsil w=2u l=31u
xrlqp6 loadqp5 loadqp6 gnd rsil w=2u l=31u
xrlqp7 loadqp6 loadqp7 gnd rsil w=2u l=31u
xrlqp8 loadqp7 loadqp gnd rsil w=2u l=31u
xrlqn1 vdd loadqn1 gnd rsil w=2u l=31u
xrlqn2 loadqn1 loadqn2 gnd rsil w=2u l=31u
xrlqn3 loadqn2 loadqn3 gnd rsil w=2u l=31u
xrlqn4 loadqn3 loadqn4 gnd rsil w=2u l=31u
xrlqn5 loadqn4 loadqn5 gnd rsil w=2u l=31u
xrlqn6 loadqn5 loadqn6 gnd rsil w=2u l=31u
xrlqn7 loadqn6 loadqn7 gnd rsil w=2u l=31u
xrlqn8 loadqn7 loadqn gnd rsil w=2u l=31u
xcfqp vdd loadqp cap_cmim w=9u l=9u ; 0.125 pF, same pole as the single core
xcfqn vdd loadqn cap_cmim w=9u l=9u

* i trim dac
xmidac0_1 idac0 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1 ; 0.7 uA unit, half the single core's step current
xmisteerp0 loadip trimi0 idac0 gnd sg13_hv_nmos w=2u l=0.5u ng=1 ; cascodes the bit, off at 0 V gate
xmisteern0 loadin trimib0 idac0 gnd sg13_hv_nmos w=2u l=0.5u ng=1

xmidac1_1 idac1 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmidac1_2 idac1 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmisteerp1 loadip trimi1 idac1 gnd sg13_hv_nmos w=2u l=0.5u ng=1
xmisteern1 loadin trimib1 idac1 gnd sg13_hv_nmos w=2u l=0.5u ng=1

xmidac2_1 idac2 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmidac2_2 idac2 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmidac2_3 idac2 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmidac2_4 idac2 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmisteerp2 loadip trimi2 idac2 gnd sg13_hv_nmos w=2u l=0.5u ng=1
xmisteern2 loadin trimib2 idac2 gnd sg13_hv_nmos w=2u l=0.5u ng=1

xmidac3_1 idac3 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmidac3_2 idac3 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmidac3_3 idac3 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmidac3_4 idac3 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmidac3_5 idac3 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmidac3_6 idac3 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmidac3_7 idac3 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmidac3_8 idac3 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmisteerp3 loadip trimi3 idac3 gnd sg13_hv_nmos w=2u l=0.5u ng=1
xmisteern3 loadin trimib3 idac3 gnd sg13_hv_nmos w=2u l=0.5u ng=1

xmidac4_1 idac4 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmidac4_2 idac4 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmidac4_3 idac4 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmidac4_4 idac4 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmidac4_5 idac4 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmidac4_6 idac4 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmidac4_7 idac4 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmidac4_8 idac4 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmidac4_9 idac4 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmidac4_10 idac4 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmidac4_11 idac4 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmidac4_12 idac4 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmidac4_13 idac4 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmidac4_14 idac4 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmidac4_15 idac4 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmidac4_16 idac4 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmisteerp4 loadip trimi4 idac4 gnd sg13_hv_nmos w=2u l=0.5u ng=1
xmisteern4 loadin trimib4 idac4 gnd sg13_hv_nmos w=2u l=0.5u ng=1

xmidac5_1 idac5 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmidac5_2 idac5 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmidac5_3 idac5 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmidac5_4 idac5 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmidac5_5 idac5 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmidac5_6 idac5 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmidac5_7 idac5 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmidac5_8 idac5 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmidac5_9 idac5 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmidac5_10 idac5 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmidac5_11 idac5 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmidac5_12 idac5 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmidac5_13 idac5 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmidac5_14 idac5 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmidac5_15 idac5 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmidac5_16 idac5 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmidac5_17 idac5 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmidac5_18 idac5 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmidac5_19 idac5 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmidac5_20 idac5 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmidac5_21 idac5 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmidac5_22 idac5 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmidac5_23 idac5 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmidac5_24 idac5 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmidac5_25 idac5 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmidac5_26 idac5 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmidac5_27 idac5 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmidac5_28 idac5 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmidac5_29 idac5 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmidac5_30 idac5 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmidac5_31 idac5 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmidac5_32 idac5 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmisteerp5 loadip trimi5 idac5 gnd sg13_hv_nmos w=2u l=0.5u ng=1
xmisteern5 loadin trimib5 idac5 gnd sg13_hv_nmos w=2u l=0.5u ng=1

* q trim dac
xmqdac0_1 qdac0 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1 ; 0.7 uA unit, half the single core's step current
xmqsteerp0 loadqp trimq0 qdac0 gnd sg13_hv_nmos w=2u l=0.5u ng=1 ; cascodes the bit, off at 0 V gate
xmqsteern0 loadqn trimqb0 qdac0 gnd sg13_hv_nmos w=2u l=0.5u ng=1

xmqdac1_1 qdac1 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmqdac1_2 qdac1 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmqsteerp1 loadqp trimq1 qdac1 gnd sg13_hv_nmos w=2u l=0.5u ng=1
xmqsteern1 loadqn trimqb1 qdac1 gnd sg13_hv_nmos w=2u l=0.5u ng=1

xmqdac2_1 qdac2 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmqdac2_2 qdac2 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmqdac2_3 qdac2 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmqdac2_4 qdac2 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmqsteerp2 loadqp trimq2 qdac2 gnd sg13_hv_nmos w=2u l=0.5u ng=1
xmqsteern2 loadqn trimqb2 qdac2 gnd sg13_hv_nmos w=2u l=0.5u ng=1

xmqdac3_1 qdac3 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmqdac3_2 qdac3 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmqdac3_3 qdac3 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmqdac3_4 qdac3 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmqdac3_5 qdac3 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmqdac3_6 qdac3 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmqdac3_7 qdac3 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmqdac3_8 qdac3 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmqsteerp3 loadqp trimq3 qdac3 gnd sg13_hv_nmos w=2u l=0.5u ng=1
xmqsteern3 loadqn trimqb3 qdac3 gnd sg13_hv_nmos w=2u l=0.5u ng=1

xmqdac4_1 qdac4 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmqdac4_2 qdac4 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmqdac4_3 qdac4 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmqdac4_4 qdac4 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmqdac4_5 qdac4 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmqdac4_6 qdac4 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmqdac4_7 qdac4 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmqdac4_8 qdac4 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmqdac4_9 qdac4 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmqdac4_10 qdac4 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmqdac4_11 qdac4 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmqdac4_12 qdac4 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmqdac4_13 qdac4 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmqdac4_14 qdac4 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmqdac4_15 qdac4 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmqdac4_16 qdac4 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmqsteerp4 loadqp trimq4 qdac4 gnd sg13_hv_nmos w=2u l=0.5u ng=1
xmqsteern4 loadqn trimqb4 qdac4 gnd sg13_hv_nmos w=2u l=0.5u ng=1

xmqdac5_1 qdac5 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmqdac5_2 qdac5 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmqdac5_3 qdac5 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmqdac5_4 qdac5 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmqdac5_5 qdac5 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmqdac5_6 qdac5 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmqdac5_7 qdac5 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmqdac5_8 qdac5 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmqdac5_9 qdac5 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmqdac5_10 qdac5 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmqdac5_11 qdac5 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmqdac5_12 qdac5 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmqdac5_13 qdac5 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmqdac5_14 qdac5 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmqdac5_15 qdac5 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmqdac5_16 qdac5 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmqdac5_17 qdac5 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmqdac5_18 qdac5 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmqdac5_19 qdac5 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmqdac5_20 qdac5 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmqdac5_21 qdac5 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmqdac5_22 qdac5 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmqdac5_23 qdac5 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmqdac5_24 qdac5 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmqdac5_25 qdac5 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmqdac5_26 qdac5 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmqdac5_27 qdac5 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmqdac5_28 qdac5 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmqdac5_29 qdac5 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmqdac5_30 qdac5 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmqdac5_31 qdac5 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmqdac5_32 qdac5 nbias gnd gnd sg13_hv_nmos w=1u l=16u ng=1
xmqsteerp5 loadqp trimq5 qdac5 gnd sg13_hv_nmos w=2u l=0.5u ng=1
xmqsteern5 loadqn trimqb5 qdac5 gnd sg13_hv_nmos w=2u l=0.5u ng=1
.ends bq_iq_core
