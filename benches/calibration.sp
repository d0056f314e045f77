buckle-quad offset calibration by the SAR, LO at 1 GHz, RF port terminated
.include $ROOT/cells/bq_downconverter.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/bq_sar_cosim.inc
* reltol 1e-3 halves the time points, and the offsets read the same to 0.2 uV as at 1e-4.
* klu is left out: it took a tenth off each point but lost the operating point of one
* mismatch sample at fast_hot to a singular matrix.
.options method=gear reltol=1e-3 rshunt=1e12
.csparam threshold = {vlogic/2}

vdd vdd 0 {vdd}
vlogic vlogic 0 {vlogic}

* rf port terminated by the idle generator
rrf rf 0 50

* lo generator, 0 dBm available into 100 ohm differential
vlop losourcep 0 sin(0 0.447 1e9)
vlon losourcen 0 sin(0 -0.447 1e9)
rlop losourcep lop 50
rlon losourcen lon 50

* if load, 100 ohm differential
xloadp ifp ifmid 0 rsil w=2u l=13.2u
xloadn ifn ifmid 0 rsil w=2u l=13.2u

* 20 MHz clock and reset, released at 101 ns, 4 ns ahead of a rising clock edge and
* 101 ns after the lo is applied, so the synchronizer takes the release at once
vclock clocksource 0 pulse(0 {vlogic} 5n 100p 100p 24.9n 50n)
xclock clk clocksource vlogic 0 sg13g2_buf_1
vreset resetsource 0 pwl(0 {vlogic} 101n {vlogic} 101.1n 0)
xreset rst resetsource vlogic 0 sg13g2_buf_1

xsar clk rst cmp trim0 trim1 trim2 trim3 trim4 trim5 cmp_clk done vlogic 0 bq_sar_cosim
xdut rf lop lon ifp ifn trim0 trim1 trim2 trim3 trim4 trim5 cmp_clk cmp vdd vlogic 0 bq_downconverter

.save v(ifp) v(ifn) v(clk) v(rst) v(done) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
.control
set num_threads=1
* ngspice cuts trtol to 1 wherever an xspice device is present, and the sar's bridges are.
* 2 takes a quarter off the newton iterations and reads the offsets within 0.4 mV of a
* run at reltol 1e-4, where 7 moved them by 0.8 mV at fast_hot.
set xtrtol=2
set wr_singlescale
set wr_vecnames
* run to done, then for the settling and measuring window
stop when v(done) > $&threshold
tran 100p 1u 0 1n
let finish = time[length(time) - 1] + 40e-9
delete all
stop when time > $&finish
resume
wrdata calibration.txt v(ifp) v(ifn) v(clk) v(rst) v(done) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
echo "lo_hz 1e9" > setup.txt
echo "threshold $&threshold" >> setup.txt
echo "before_periods 40" >> setup.txt
echo "after_delay 15e-9" >> setup.txt
echo "after_periods 20" >> setup.txt
.endc
.end
