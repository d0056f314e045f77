.subckt bq_core inp inn cbb lobp lobn loadp loadn nbias trim0 trim1 trim2 trim3 trim4 trim5
+ trimb0 trimb1 trimb2 trimb3 trimb4 trimb5 vdd gnd

* common-base input pair
xqinp1 quadp cbb emitp1 gnd npn13G2 Nx=1 ; 2 units a side, 0.5 mA each
xqinp2 quadp cbb emitp2 gnd npn13G2 Nx=1
xqinn1 quadn cbb emitn1 gnd npn13G2 Nx=1
xqinn2 quadn cbb emitn2 gnd npn13G2 Nx=1
xrep1 emitp1 inp gnd rsil w=2u l=9.4u ; 37 ohm a unit, rin 55 to 60 ohm extracted
xrep2 emitp2 inp gnd rsil w=2u l=9.4u
xren1 emitn1 inn gnd rsil w=2u l=9.4u
xren2 emitn2 inn gnd rsil w=2u l=9.4u
xccbb cbb gnd cap_cmim w=26u l=26u ; 1 pF, rf ground at the bases

* tail sinks
xmsinkp inp nbias gnd gnd sg13_hv_nmos w=86u l=1u ng=8 ; 21.5x, 20x the reference once its drain sits 0.6 V lower
xmsinkn inn nbias gnd gnd sg13_hv_nmos w=86u l=1u ng=8

* switching quad
xqpp1 loadp lobp quadp gnd npn13G2 Nx=1 ; 2 units a device, under 0.6 mA each
xqpp2 loadp lobp quadp gnd npn13G2 Nx=1
xqpn1 loadn lobn quadp gnd npn13G2 Nx=1
xqpn2 loadn lobn quadp gnd npn13G2 Nx=1
xqnp1 loadn lobp quadn gnd npn13G2 Nx=1
xqnp2 loadn lobp quadn gnd npn13G2 Nx=1
xqnn1 loadp lobn quadn gnd npn13G2 Nx=1
xqnn2 loadp lobn quadn gnd npn13G2 Nx=1

* loads
xrlp1 vdd loadp1 gnd rsil w=2u l=31u ; 4 x 112 ohm, interdigitated
xrlp2 loadp1 loadp2 gnd rsil w=2u l=31u
xrlp3 loadp2 loadp3 gnd rsil w=2u l=31u
xrlp4 loadp3 loadp gnd rsil w=2u l=31u
xrln1 vdd loadn1 gnd rsil w=2u l=31u
xrln2 loadn1 loadn2 gnd rsil w=2u l=31u
xrln3 loadn2 loadn3 gnd rsil w=2u l=31u
xrln4 loadn3 loadn gnd rsil w=2u l=31u
xcfp vdd loadp cap_cmim w=12.8u l=12.8u ; 0.25 pF, pole near 1.4 GHz
xcfn vdd loadn cap_cmim w=12.8u l=12.8u

* trim dac
xmdac0_1 dac0 nbias gnd gnd sg13_hv_nmos w=1u l=8u ng=1 ; 1.4 uA unit at 50 uA reference
xmsteerp0 loadp trim0 dac0 gnd sg13_hv_nmos w=2u l=0.5u ng=1 ; cascodes the bit, off at 0 V gate
xmsteern0 loadn trimb0 dac0 gnd sg13_hv_nmos w=2u l=0.5u ng=1

xmdac1_1 dac1 nbias gnd gnd sg13_hv_nmos w=1u l=8u ng=1
xmdac1_2 dac1 nbias gnd gnd sg13_hv_nmos w=1u l=8u ng=1
xmsteerp1 loadp trim1 dac1 gnd sg13_hv_nmos w=2u l=0.5u ng=1
xmsteern1 loadn trimb1 dac1 gnd sg13_hv_nmos w=2u l=0.5u ng=1

xmdac2_1 dac2 nbias gnd gnd sg13_hv_nmos w=1u l=8u ng=1
xmdac2_2 dac2 nbias gnd gnd sg13_hv_nmos w=1u l=8u ng=1
xmdac2_3 dac2 nbias gnd gnd sg13_hv_nmos w=1u l=8u ng=1
xmdac2_4 dac2 nbias gnd gnd sg13_hv_nmos w=1u l=8u ng=1
xmsteerp2 loadp trim2 dac2 gnd sg13_hv_nmos w=2u l=0.5u ng=1
xmsteern2 loadn trimb2 dac2 gnd sg13_hv_nmos w=2u l=0.5u ng=1

xmdac3_1 dac3 nbias gnd gnd sg13_hv_nmos w=1u l=8u ng=1
xmdac3_2 dac3 nbias gnd gnd sg13_hv_nmos w=1u l=8u ng=1
xmdac3_3 dac3 nbias gnd gnd sg13_hv_nmos w=1u l=8u ng=1
xmdac3_4 dac3 nbias gnd gnd sg13_hv_nmos w=1u l=8u ng=1
xmdac3_5 dac3 nbias gnd gnd sg13_hv_nmos w=1u l=8u ng=1
xmdac3_6 dac3 nbias gnd gnd sg13_hv_nmos w=1u l=8u ng=1
xmdac3_7 dac3 nbias gnd gnd sg13_hv_nmos w=1u l=8u ng=1
xmdac3_8 dac3 nbias gnd gnd sg13_hv_nmos w=1u l=8u ng=1
xmsteerp3 loadp trim3 dac3 gnd sg13_hv_nmos w=2u l=0.5u ng=1
xmsteern3 loadn trimb3 dac3 gnd sg13_hv_nmos w=2u l=0.5u ng=1

xmdac4_1 dac4 nbias gnd gnd sg13_hv_nmos w=1u l=8u ng=1
xmdac4_2 dac4 nbias gnd gnd sg13_hv_nmos w=1u l=8u ng=1
xmdac4_3 dac4 nbias gnd gnd sg13_hv_nmos w=1u l=8u ng=1
xmdac4_4 dac4 nbias gnd gnd sg13_hv_nmos w=1u l=8u ng=1
xmdac4_5 dac4 nbias gnd gnd sg13_hv_nmos w=1u l=8u ng=1
xmdac4_6 dac4 nbias gnd gnd sg13_hv_nmos w=1u l=8u ng=1
xmdac4_7 dac4 nbias gnd gnd sg13_hv_nmos w=1u l=8u ng=1
xmdac4_8 dac4 nbias gnd gnd sg13_hv_nmos w=1u l=8u ng=1
xmdac4_9 dac4 nbias gnd gnd sg13_hv_nmos w=1u l=8u ng=1
xmdac4_10 dac4 nbias gnd gnd sg13_hv_nmos w=1u l=8u ng=1
xmdac4_11 dac4 nbias gnd gnd sg13_hv_nmos w=1u l=8u ng=1
xmdac4_12 dac4 nbias gnd gnd sg13_hv_nmos w=1u l=8u ng=1
xmdac4_13 dac4 nbias gnd gnd sg13_hv_nmos w=1u l=8u ng=1
xmdac4_14 dac4 nbias gnd gnd sg13_hv_nmos w=1u l=8u ng=1
xmdac4_15 dac4 nbias gnd gnd sg13_hv_nmos w=1u l=8u ng=1
xmdac4_16 dac4 nbias gnd gnd sg13_hv_nmos w=1u l=8u ng=1
xmsteerp4 loadp trim4 dac4 gnd sg13_hv_nmos w=2u l=0.5u ng=1
xmsteern4 loadn trimb4 dac4 gnd sg13_hv_nmos w=2u l=0.5u ng=1

xmdac5_1 dac5 nbias gnd gnd sg13_hv_nmos w=1u l=8u ng=1
xmdac5_2 dac5 nbias gnd gnd sg13_hv_nmos w=1u l=8u ng=1
xmdac5_3 dac5 nbias gnd gnd sg13_hv_nmos w=1u l=8u ng=1
xmdac5_4 dac5 nbias gnd gnd sg13_hv_nmos w=1u l=8u ng=1
xmdac5_5 dac5 nbias gnd gnd sg13_hv_nmos w=1u l=8u ng=1
xmdac5_6 dac5 nbias gnd gnd sg13_hv_nmos w=1u l=8u ng=1
xmdac5_7 dac5 nbias gnd gnd sg13_hv_nmos w=1u l=8u ng=1
xmdac5_8 dac5 nbias gnd gnd sg13_hv_nmos w=1u l=8u ng=1
xmdac5_9 dac5 nbias gnd gnd sg13_hv_nmos w=1u l=8u ng=1
xmdac5_10 dac5 nbias gnd gnd sg13_hv_nmos w=1u l=8u ng=1
xmdac5_11 dac5 nbias gnd gnd sg13_hv_nmos w=1u l=8u ng=1
xmdac5_12 dac5 nbias gnd gnd sg13_hv_nmos w=1u l=8u ng=1
xmdac5_13 dac5 nbias gnd gnd sg13_hv_nmos w=1u l=8u ng=1
xmdac5_14 dac5 nbias gnd gnd sg13_hv_nmos w=1u l=8u ng=1
xmdac5_15 dac5 nbias gnd gnd sg13_hv_nmos w=1u l=8u ng=1
xmdac5_16 dac5 nbias gnd gnd sg13_hv_nmos w=1u l=8u ng=1
xmdac5_17 dac5 nbias gnd gnd sg13_hv_nmos w=1u l=8u ng=1
xmdac5_18 dac5 nbias gnd gnd sg13_hv_nmos w=1u l=8u ng=1
xmdac5_19 dac5 nbias gnd gnd sg13_hv_nmos w=1u l=8u ng=1
xmdac5_20 dac5 nbias gnd gnd sg13_hv_nmos w=1u l=8u ng=1
xmdac5_21 dac5 nbias gnd gnd sg13_hv_nmos w=1u l=8u ng=1
xmdac5_22 dac5 nbias gnd gnd sg13_hv_nmos w=1u l=8u ng=1
xmdac5_23 dac5 nbias gnd gnd sg13_hv_nmos w=1u l=8u ng=1
xmdac5_24 dac5 nbias gnd gnd sg13_hv_nmos w=1u l=8u ng=1
xmdac5_25 dac5 nbias gnd gnd sg13_hv_nmos w=1u l=8u ng=1
xmdac5_26 dac5 nbias gnd gnd sg13_hv_nmos w=1u l=8u ng=1
xmdac5_27 dac5 nbias gnd gnd sg13_hv_nmos w=1u l=8u ng=1
xmdac5_28 dac5 nbias gnd gnd sg13_hv_nmos w=1u l=8u ng=1
xmdac5_29 dac5 nbias gnd gnd sg13_hv_nmos w=1u l=8u ng=1
xmdac5_30 dac5 nbias gnd gnd sg13_hv_nmos w=1u l=8u ng=1
xmdac5_31 dac5 nbias gnd gnd sg13_hv_nmos w=1u l=8u ng=1
xmdac5_32 dac5 nbias gnd gnd sg13_hv_nmos w=1u l=8u ng=1
xmsteerp5 loadp trim5 dac5 gnd sg13_hv_nmos w=2u l=0.5u ng=1
xmsteern5 loadn trimb5 dac5 gnd sg13_hv_nmos w=2u l=0.5u ng=1
.ends bq_core
