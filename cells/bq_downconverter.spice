.subckt bq_downconverter rf lop lon ifp ifn trim0 trim1 trim2 trim3 trim4 trim5 cmp_clk cmp vdd vlogic gnd

* rf input
xcoupler rf sigma p2 p4 gnd bq_coupler
xsigma sigma gnd gnd rsil w=2u l=13.2u ; 50 ohm sigma termination
xccp p2 inp cap_cmim w=36u l=36u ; 2 pF, 10 ohm at 8 GHz
xccn p4 inn cap_cmim w=36u l=36u
cplatep p2 gnd 10f ; bottom plate and wire estimate, absorbed in the coupler
cplaten p4 gnd 10f
crf rf gnd 10f ; wire estimate, pad to coupler

* lo input, 100 ohm differential termination to the common-mode replica
xclp lop lobp cap_cmim w=36u l=36u ; 2 pF, 10 ohm at 8 GHz
xcln lon lobn cap_cmim w=36u l=36u
xtermp lobp locm gnd rsil w=2u l=13.2u ; 50 ohm a side
xtermn lobn locm gnd rsil w=2u l=13.2u
clop lop gnd 10f ; wire estimate
clon lon gnd 10f

* analog blocks
xbias nbias cbb locm vdd gnd bq_bias
xcore inp inn cbb lobp lobn loadp loadn nbias trimh0 trimh1 trimh2 trimh3 trimh4 trimh5
+ trimb0 trimb1 trimb2 trimb3 trimb4 trimb5 vdd gnd bq_core
xbuffer loadp loadn ifp ifn nbias vdd gnd bq_buffer
xcomparator ifp ifn clkh clkb cmp vdd vlogic gnd bq_comparator
cifp ifp gnd 20f ; wire estimate, follower to load and comparator
cifn ifn gnd 20f

* logic to analog rail
xshift0 trim0 trimh0 trimb0 vdd vlogic gnd bq_levelshift
xshift1 trim1 trimh1 trimb1 vdd vlogic gnd bq_levelshift
xshift2 trim2 trimh2 trimb2 vdd vlogic gnd bq_levelshift
xshift3 trim3 trimh3 trimb3 vdd vlogic gnd bq_levelshift
xshift4 trim4 trimh4 trimb4 vdd vlogic gnd bq_levelshift
xshift5 trim5 trimh5 trimb5 vdd vlogic gnd bq_levelshift
xshiftclk cmp_clk clkh clkb vdd vlogic gnd bq_levelshift

* supply bypass, 4 x 3.8 pF on vdd and 2 x 3.8 pF on vlogic
xbypass1 vdd gnd cap_cmim w=50u l=50u
xbypass2 vdd gnd cap_cmim w=50u l=50u
xbypass3 vdd gnd cap_cmim w=50u l=50u
xbypass4 vdd gnd cap_cmim w=50u l=50u
xbypass5 vlogic gnd cap_cmim w=50u l=50u
xbypass6 vlogic gnd cap_cmim w=50u l=50u

.ends bq_downconverter
