buckle-quad LO-to-RF isolation at the delta port
.include $ROOT/cells/bq_downconverter.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/idle_logic.inc
.options method=gear reltol=1e-4 rshunt=1e12
.csparam lo_hz = {lo_ghz*1e9}

vdd vdd 0 {vdd}
vlogic vlogic 0 {vlogic}

* rf port terminated by the idle generator
rrf rf 0 50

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

.save v(rf) v(losourcep) v(losourcen)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5p 4n 0 1p
wrdata leakage.txt v(rf) v(losourcep) v(losourcen)
echo "lo_hz $&lo_hz" > setup.txt
echo "start 2e-9" >> setup.txt
echo "stop 4e-9" >> setup.txt
echo "rport 50" >> setup.txt
echo "rlo 100" >> setup.txt
.endc
.end
