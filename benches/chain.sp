buckle-quad whole chain: supply ramp, reset, calibration at a 1 GHz LO, then 10 GHz RF at a 9.9 GHz LO
.include $ROOT/cells/bq_downconverter.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/bq_sar_cosim.inc
* reltol 3e-4 reads the gain within 0.02 dB of 1e-4 in two thirds of the time
.options method=gear reltol=3e-4 rshunt=1e12

* reset is released exactly at the earliest time the port description allows:
* 1 us after vdd has reached its final value and 100 ns after the lo is applied
.param ramp = 1u
.param release = {ramp + 1u}
.param lo_on = {release - 100n}
.csparam threshold = {vlogic/2}
.csparam release = {ramp + 1u}

vdd vdd 0 pwl(0 0 {ramp} {vdd})
vlogic vlogic 0 {vlogic}

* generators: the lo at 1 GHz from lo_on, and once done is set the rf at 10 GHz,
* -30 dBm available, and the lo at 9.9 GHz
brf rfsource 0 v = v(done) > {vlogic/2} ? 20m * sin(2 * pi * 10e9 * time) : 0
rrf rfsource rf 50
blop losourcep 0 v = time < {lo_on} ? 0 : 0.447 * sin(2 * pi * (v(done) > {vlogic/2} ? 9.9e9 : 1e9) * time)
blon losourcen 0 v = time < {lo_on} ? 0 : -0.447 * sin(2 * pi * (v(done) > {vlogic/2} ? 9.9e9 : 1e9) * time)
rlop losourcep lop 50
rlon losourcen lon 50

* if load, 100 ohm differential
xloadp ifp ifmid 0 rsil w=2u l=13.2u
xloadn ifn ifmid 0 rsil w=2u l=13.2u

* 20 MHz clock and reset, the clock starting with the lo
* the clock is held low through the supply ramp, where its edges only cost time steps
vclock clocksource 0 pulse(0 {vlogic} {lo_on} 100p 100p 24.9n 50n)
xclock clk clocksource vlogic 0 sg13g2_buf_1
vreset resetsource 0 pwl(0 {vlogic} {release} {vlogic} {release + 100p} 0)
xreset rst resetsource vlogic 0 sg13g2_buf_1

xsar clk rst cmp trim0 trim1 trim2 trim3 trim4 trim5 cmp_clk done vlogic 0 bq_sar_cosim
xdut rf lop lon ifp ifn trim0 trim1 trim2 trim3 trim4 trim5 cmp_clk cmp vdd vlogic 0 bq_downconverter

.save v(ifp) v(ifn) v(clk) v(rst) v(done) v(rfsource) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* run to reset release, then to done, then for the settling and measuring window
stop when time > $&release
tran 10p 4u 0 1n uic
delete all
stop when v(done) > $&threshold
resume
let finish = time[length(time) - 1] + 30e-9
delete all
stop when time > $&finish
resume
wrdata chain.txt v(ifp) v(ifn) v(clk) v(rst) v(done) v(rfsource) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
echo "rf_hz 10e9" > setup.txt
echo "if_hz 100e6" >> setup.txt
echo "lo_hz 9.9e9" >> setup.txt
echo "threshold $&threshold" >> setup.txt
echo "settle 15e-9" >> setup.txt
echo "span 10e-9" >> setup.txt
echo "rsource 50" >> setup.txt
echo "rload 100" >> setup.txt
.endc
.end
