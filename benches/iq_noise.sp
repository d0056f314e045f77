buckle-quad iq pair DSB noise figure estimate of each path from .noise with the LO frozen
.include $ROOT/cells/bq_iq_downconverter.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/idle_logic.inc
.options method=gear reltol=1e-4 rshunt=1e12
.param lo_period = {1/9.9e9}

vdd vdd 0 {vdd}
vlogic vlogic 0 {vlogic}

* rf generator behind 50 ohm at the lo frequency, silent in .noise
* The sine starts after 4 lo periods and the cosine after 15, so each path's zero-if
* output is read with no rf, with the sine and with both, 10 lo periods after each step
* because the if outputs take about 1 ns to settle. At typical this reads the gain within
* 0.05 dB of a 100 MHz if, without the 10 ns that one if period would take.
vrf rfsource rfcosine dc 0 ac 0 sin(0 20m 9.9e9 {4*lo_period})
vrfcosine rfcosine 0 dc 0 sin(0 20m 9.9e9 {15*lo_period} 0 90)
rrf rfsource rf 50

* lo: a 9.9 GHz generator for the gain run, and the held state of the match bench
* (Norton drive beside 50 ohm to locm) for .noise, switched off during the gain run
vlop losourcep 0 sin(0 0.447 9.9e9)
vlon losourcen 0 sin(0 -0.447 9.9e9)
rlop losourcep lop 50
rlon losourcen lon 50
iholdp xdut.locm xdut.lobp dc 12m
iholdn xdut.lobn xdut.locm dc 12m
rholdp xdut.lobp xdut.locm 50
rholdn xdut.lobn xdut.locm 50

* if loads, 100 ohm differential each
xloadip ifip ifimid 0 rsil w=2u l=13.2u
xloadin ifin ifimid 0 rsil w=2u l=13.2u
xloadqp ifqp ifqmid 0 rsil w=2u l=13.2u
xloadqn ifqn ifqmid 0 rsil w=2u l=13.2u

xlogici trimi0 trimi1 trimi2 trimi3 trimi4 trimi5 cmpi_clk cmpi vlogic 0 idle_logic
xlogicq trimq0 trimq1 trimq2 trimq3 trimq4 trimq5 cmpq_clk cmpq vlogic 0 idle_logic

xdut rf lop lon ifip ifin ifqp ifqn trimi0 trimi1 trimi2 trimi3 trimi4 trimi5 trimq0 trimq1 trimq2 trimq3 trimq4 trimq5
+ cmpi_clk cmpq_clk cmpi cmpq vdd vlogic 0 bq_iq_downconverter

* poly resistor noise check: an rsil and an rppd of about 50 ohm each in series into a
* noiseless 100 ohm, so either one silent reads half the thermal noise or less
vcheck checksource 0 dc 0 ac 0
xrchecksil checksource checkmid 0 rsil w=2u l=13.2u
xrcheckppd checkmid checkout 0 rppd w=3.4u l=0.58u
rcheck checkout 0 100 noisy=0

.control
set num_threads=1
set sqrnoise

* zero-if conversion gain with the held state switched off
alter iholdp = 0
alter iholdn = 0
alter rholdp = 1e12
alter rholdn = 1e12
save v(ifip) v(ifin) v(ifqp) v(ifqn)
tran 5p 2.63n 0 5p
let period = 1/9.9e9
let if_i = v(ifip) - v(ifin)
let if_q = v(ifqp) - v(ifqn)
let from = 3 * period
let to = 4 * period
meas tran idle_i avg if_i from=$&from to=$&to
meas tran idle_q avg if_q from=$&from to=$&to
let from = 14 * period
let to = 15 * period
meas tran sine_i avg if_i from=$&from to=$&to
meas tran sine_q avg if_q from=$&from to=$&to
let from = 25 * period
let to = 26 * period
meas tran both_i avg if_i from=$&from to=$&to
meas tran both_q avg if_q from=$&from to=$&to
echo "idle_i $&idle_i" > setup.txt
echo "sine_i $&sine_i" >> setup.txt
echo "both_i $&both_i" >> setup.txt
echo "idle_q $&idle_q" >> setup.txt
echo "sine_q $&sine_q" >> setup.txt
echo "both_q $&both_q" >> setup.txt

* device noise at each if output with both quads held
reset
alter iholdp = 12m
alter iholdn = 12m
alter rholdp = 50
alter rholdn = 50
alter @vlop[sin] = [ 0 0 9.9e9 ]
alter @vlon[sin] = [ 0 0 9.9e9 ]
noise v(ifip, ifin) vrf lin 1 100e6 100e6
let density = onoise_spectrum
echo "if_noise_i_v2 $&density" >> setup.txt
noise v(ifqp, ifqn) vrf lin 1 100e6 100e6
let density = onoise_spectrum
echo "if_noise_q_v2 $&density" >> setup.txt

noise v(checkout) vcheck lin 1 100e6 100e6
let output = onoise_spectrum
let input = inoise_spectrum
echo "check_output_v2 $&output" >> setup.txt
echo "check_input_v2 $&input" >> setup.txt
echo "check_load 100" >> setup.txt
echo "rf_amplitude 20e-3" >> setup.txt
echo "rsource 50" >> setup.txt
echo "rload 100" >> setup.txt
.endc
.end
