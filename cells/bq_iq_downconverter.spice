.subckt bq_iq_downconverter rf lop lon ifip ifin ifqp ifqn trimi0 trimi1 trimi2 trimi3 trimi4 trimi5
+ trimq0 trimq1 trimq2 trimq3 trimq4 trimq5 cmpi_clk cmpq_clk cmpi cmpq vdd vlogic gnd

* rf input
xcoupler rf sigma p2 p4 gnd bq_coupler
xsigma sigma gnd gnd rsil w=2u l=13.2u ; 50 ohm sigma termination
xccp1 p2 inp1 cap_cmim w=26u l=26u ; 1 pF a unit, 20 ohm at 8 GHz
xccp2 p2 inp2 cap_cmim w=26u l=26u
xccn1 p4 inn1 cap_cmim w=26u l=26u
xccn2 p4 inn2 cap_cmim w=26u l=26u
cplatep p2 gnd 10f ; both bottom plates and wire estimate, absorbed in the coupler
cplaten p4 gnd 10f
crf rf gnd 10f ; wire estimate, pad to coupler

* lo input, 100 ohm differential termination to the common-mode replica
xclp lop lobp cap_cmim w=36u l=36u ; 2 pF, 10 ohm at 8 GHz
xcln lon lobn cap_cmim w=36u l=36u
xtermp lobp locm gnd rsil w=2u l=13.2u ; 50 ohm a side
xtermn lobn locm gnd rsil w=2u l=13.2u
clop lop gnd 10f ; wire estimate
clon lon gnd 10f

* lo quadrature
xquadrature lobp lobn phaseip phasein phaseqp phaseqn gnd bq_lo_quadrature
cphaseip phaseip gnd 5f ; wire estimate, polyphase to amplifiers
cphasein phasein gnd 5f
cphaseqp phaseqp gnd 5f
cphaseqn phaseqn gnd 5f

* lo amplifiers
xamplifieri phaseip phasein loip loin nbias vdd gnd bq_lo_amplifier
xamplifierq phaseqp phaseqn loqp loqn nbias vdd gnd bq_lo_amplifier
cloip loip gnd 10f ; wire estimate, amplifiers to quad bases
cloin loin gnd 10f
cloqp loqp gnd 10f
cloqn loqn gnd 10f

* analog blocks
xbias nbias cbb locm vdd gnd bq_bias
xcore inp1 inp2 inn1 inn2 cbb loip loin loqp loqn loadip loadin loadqp loadqn nbias
+ trimih0 trimih1 trimih2 trimih3 trimih4 trimih5 trimib0 trimib1 trimib2 trimib3 trimib4 trimib5
+ trimqh0 trimqh1 trimqh2 trimqh3 trimqh4 trimqh5 trimqb0 trimqb1 trimqb2 trimqb3 trimqb4 trimqb5
+ vdd gnd bq_iq_core
cloadip loadip gnd 15f ; wire estimate, loads to followers
cloadin loadin gnd 15f
cloadqp loadqp gnd 15f
cloadqn loadqn gnd 15f
xbufferi loadip loadin ifip ifin nbias vdd gnd bq_iq_buffer
xbufferq loadqp loadqn ifqp ifqn nbias vdd gnd bq_iq_buffer
xcomparatori ifip ifin clkih clkib cmpi vdd vlogic gnd bq_comparator
xcomparatorq ifqp ifqn clkqh clkqb cmpq vdd vlogic gnd bq_comparator
cifip ifip gnd 20f ; wire estimate, follower to load and comparator
cifin ifin gnd 20f
cifqp ifqp gnd 20f
cifqn ifqn gnd 20f

* logic to analog rail, i path
xshifti0 trimi0 trimih0 trimib0 vdd vlogic gnd bq_levelshift
xshifti1 trimi1 trimih1 trimib1 vdd vlogic gnd bq_levelshift
xshifti2 trimi2 trimih2 trimib2 vdd vlogic gnd bq_levelshift
xshifti3 trimi3 trimih3 trimib3 vdd vlogic gnd bq_levelshift
xshifti4 trimi4 trimih4 trimib4 vdd vlogic gnd bq_levelshift
xshifti5 trimi5 trimih5 trimib5 vdd vlogic gnd bq_levelshift
xshiftclki cmpi_clk clkih clkib vdd vlogic gnd bq_levelshift

* logic to analog rail, q path
xshiftq0 trimq0 trimqh0 trimqb0 vdd vlogic gnd bq_levelshift
xshiftq1 trimq1 trimqh1 trimqb1 vdd vlogic gnd bq_levelshift
xshiftq2 trimq2 trimqh2 trimqb2 vdd vlogic gnd bq_levelshift
xshiftq3 trimq3 trimqh3 trimqb3 vdd vlogic gnd bq_levelshift
xshiftq4 trimq4 trimqh4 trimqb4 vdd vlogic gnd bq_levelshift
xshiftq5 trimq5 trimqh5 trimqb5 vdd vlogic gnd bq_levelshift
xshiftclkq cmpq_clk clkqh clkqb vdd vlogic gnd bq_levelshift

* supply bypass, 6 x 3.8 pF on vdd and 3 x 3.8 pF on vlogic
xbypass1 vdd gnd cap_cmim w=50u l=50u
xbypass2 vdd gnd cap_cmim w=50u l=50u
xbypass3 vdd gnd cap_cmim w=50u l=50u
xbypass4 vdd gnd cap_cmim w=50u l=50u
xbypass5 vdd gnd cap_cmim w=50u l=50u
xbypass6 vdd gnd cap_cmim w=50u l=50u
xbypass7 vlogic gnd cap_cmim w=50u l=50u
xbypass8 vlogic gnd cap_cmim w=50u l=50u
xbypass9 vlogic gnd cap_cmim w=50u l=50u

.ends bq_iq_downconverter
