buckle-quad two-tone intermodulation, 10.00 and 10.05 GHz RF and 9.9 GHz LO into the 100 ohm IF load
.include $ROOT/cells/bq_downconverter.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/idle_logic.inc
.options method=gear reltol=1e-4 rshunt=1e12
.param tone_dbm = -25
.param low_ghz = 10
.param high_ghz = 10.05
.param lo_ghz = 9.9
.csparam low_hz = {low_ghz*1e9}
.csparam high_hz = {high_ghz*1e9}
.csparam lo_hz = {lo_ghz*1e9}

vdd vdd 0 {vdd}
vlogic vlogic 0 {vlogic}

* two rf generators in series behind 50 ohm, each tone_dbm available
vrflow rfsource rfmid sin(0 {20m*10**((tone_dbm + 30)/20)} {low_ghz*1e9})
vrfhigh rfmid 0 sin(0 {20m*10**((tone_dbm + 30)/20)} {high_ghz*1e9})
rrf rfsource rf 50

* lo generator, 0 dBm available into 100 ohm differential
vlop losourcep 0 sin(0 0.447 {lo_ghz*1e9})
vlon losourcen 0 sin(0 -0.447 {lo_ghz*1e9})
rlop losourcep lop 50
rlon losourcen lon 50

* if load, 100 ohm differential
xloadp ifp ifmid 0 rsil w=2u l=13.2u
xloadn ifn ifmid 0 rsil w=2u l=13.2u

xlogic trim0 trim1 trim2 trim3 trim4 trim5 cmp_clk cmp vlogic 0 idle_logic

xdut rf lop lon ifp ifn trim0 trim1 trim2 trim3 trim4 trim5 cmp_clk cmp vdd vlogic 0 bq_downconverter

.save v(ifp) v(ifn) v(rfsource)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* every product of the three frequencies repeats each 20 ns, so the window is two such periods
tran 1p 60n 0 2p
wrdata two_tone.txt v(ifp) v(ifn) v(rfsource)
echo "low_hz $&low_hz" > setup.txt
echo "high_hz $&high_hz" >> setup.txt
echo "lo_hz $&lo_hz" >> setup.txt
echo "start 20e-9" >> setup.txt
echo "stop 60e-9" >> setup.txt
echo "rsource 50" >> setup.txt
echo "rload 100" >> setup.txt
.endc
.end
