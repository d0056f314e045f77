buckle-quad iq pair conversion, both paths into 100 ohm IF loads, LO 100 MHz below the RF
.include $ROOT/cells/bq_iq_downconverter.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/idle_logic.inc
.options method=gear reltol=1e-4 rshunt=1e12
.param rf_ghz = 10
.param lo_dbm = 0
.param rf_dbm = -30
.csparam rf_hz = {rf_ghz*1e9}

vdd vdd 0 {vdd}
vlogic vlogic 0 {vlogic}

* rf generator, rf_dbm available
vrf rfsource 0 sin(0 {20m*10**((rf_dbm + 30)/20)} {rf_ghz*1e9})
rrf rfsource rf 50

* lo generator 100 MHz below the rf, lo_dbm available into 100 ohm differential
vlop losourcep 0 sin(0 {0.447*10**(lo_dbm/20)} {rf_ghz*1e9 - 100e6})
vlon losourcen 0 sin(0 {-0.447*10**(lo_dbm/20)} {rf_ghz*1e9 - 100e6})
rlop losourcep lop 50
rlon losourcen lon 50

* if loads, 100 ohm differential each, with a current sense on every side
vsenseip ifip loadip 0
vsensein ifin loadin 0
vsenseqp ifqp loadqp 0
vsenseqn ifqn loadqn 0
xloadip loadip ifimid 0 rsil w=2u l=13.2u
xloadin loadin ifimid 0 rsil w=2u l=13.2u
xloadqp loadqp ifqmid 0 rsil w=2u l=13.2u
xloadqn loadqn ifqmid 0 rsil w=2u l=13.2u

xlogici trimi0 trimi1 trimi2 trimi3 trimi4 trimi5 cmpi_clk cmpi vlogic 0 idle_logic
xlogicq trimq0 trimq1 trimq2 trimq3 trimq4 trimq5 cmpq_clk cmpq vlogic 0 idle_logic

xdut rf lop lon ifip ifin ifqp ifqn trimi0 trimi1 trimi2 trimi3 trimi4 trimi5 trimq0 trimq1 trimq2 trimq3 trimq4 trimq5
+ cmpi_clk cmpq_clk cmpi cmpq vdd vlogic 0 bq_iq_downconverter

.save v(ifip) v(ifin) v(ifqp) v(ifqn) v(rfsource) i(vdd)
.save i(vsenseip) i(vsensein) i(vsenseqp) i(vsenseqn)
* follower sinks, for the class a margin
.save @n.xdut.xbufferi.xmp.nsg13_hv_nmos[ids] @n.xdut.xbufferi.xmn.nsg13_hv_nmos[ids]
.save @n.xdut.xbufferq.xmp.nsg13_hv_nmos[ids] @n.xdut.xbufferq.xmn.nsg13_hv_nmos[ids]
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 40n 0 2p
* analog supply over the window, the deck's own figure where it runs without its post script
meas tran supply_a avg i(vdd) from=20n to=40n
let vdd_supply_ma = -1000 * supply_a
echo "vdd_supply_ma = $&vdd_supply_ma"
* emitter current of each follower side: its sink's current and the current it sends into the load
let follower_ip = @n.xdut.xbufferi.xmp.nsg13_hv_nmos[ids] + i(vsenseip)
let follower_in = @n.xdut.xbufferi.xmn.nsg13_hv_nmos[ids] + i(vsensein)
let follower_qp = @n.xdut.xbufferq.xmp.nsg13_hv_nmos[ids] + i(vsenseqp)
let follower_qn = @n.xdut.xbufferq.xmn.nsg13_hv_nmos[ids] + i(vsenseqn)
wrdata iq_conversion.txt v(ifip) v(ifin) v(ifqp) v(ifqn) v(rfsource) follower_ip follower_in follower_qp follower_qn
echo "rf_hz $&rf_hz" > setup.txt
echo "if_hz 100e6" >> setup.txt
echo "start 20e-9" >> setup.txt
echo "stop 40e-9" >> setup.txt
echo "rsource 50" >> setup.txt
echo "rload 100" >> setup.txt
.endc
.end
