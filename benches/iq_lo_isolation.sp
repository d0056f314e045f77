buckle-quad iq pair LO-to-RF isolation at the delta port
.include $ROOT/cells/bq_iq_downconverter.spice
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

* if loads, 100 ohm differential each
xloadip ifip ifimid 0 rsil w=2u l=13.2u
xloadin ifin ifimid 0 rsil w=2u l=13.2u
xloadqp ifqp ifqmid 0 rsil w=2u l=13.2u
xloadqn ifqn ifqmid 0 rsil w=2u l=13.2u

xlogici trimi0 trimi1 trimi2 trimi3 trimi4 trimi5 cmpi_clk cmpi vlogic 0 idle_logic
xlogicq trimq0 trimq1 trimq2 trimq3 trimq4 trimq5 cmpq_clk cmpq vlogic 0 idle_logic

xdut rf lop lon ifip ifin ifqp ifqn trimi0 trimi1 trimi2 trimi3 trimi4 trimi5 trimq0 trimq1 trimq2 trimq3 trimq4 trimq5
+ cmpi_clk cmpq_clk cmpi cmpq vdd vlogic 0 bq_iq_downconverter

.save v(rf) v(losourcep) v(losourcen)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* three lo periods after a settle of 150 ps, within 0.2 dB of a 2 ns window after 2 ns
let start = 150e-12
let stop = start + 3 / lo_hz
tran 2p $&stop 0 2p
wrdata leakage.txt v(rf) v(losourcep) v(losourcen)
echo "lo_hz $&lo_hz" > setup.txt
echo "start $&start" >> setup.txt
echo "stop $&stop" >> setup.txt
echo "rport 50" >> setup.txt
echo "rlo 100" >> setup.txt
.endc
.end
