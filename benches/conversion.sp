buckle-quad conversion gain, 10 GHz RF and 9.9 GHz LO into the 100 ohm IF load
.include $ROOT/cells/bq_downconverter.spice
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

* if load, 100 ohm differential
xloadp ifp ifmid 0 rsil w=2u l=13.2u
xloadn ifn ifmid 0 rsil w=2u l=13.2u

xlogic trim0 trim1 trim2 trim3 trim4 trim5 cmp_clk cmp vlogic 0 idle_logic

xdut rf lop lon ifp ifn trim0 trim1 trim2 trim3 trim4 trim5 cmp_clk cmp vdd vlogic 0 bq_downconverter

.save v(ifp) v(ifn) v(rfsource) i(vdd) i(vlogic)
* lo common-mode source, which stays schematic and keeps its device name
.save @n.xdut.xbias.xmp5.nsg13_hv_pmos[vds] @n.xdut.xbias.xmp5.nsg13_hv_pmos[vdss]
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 40n 0 2p
wrdata conversion.txt v(ifp) v(ifn) v(rfsource) i(vdd) i(vlogic)
let locm_margin = abs(@n.xdut.xbias.xmp5.nsg13_hv_pmos[vds]) - abs(@n.xdut.xbias.xmp5.nsg13_hv_pmos[vdss])
let locm_source_margin_v = vecmin(locm_margin)
echo "locm_source_margin_v = $&locm_source_margin_v"
echo "rf_hz $&rf_hz" > setup.txt
echo "if_hz 100e6" >> setup.txt
echo "start 20e-9" >> setup.txt
echo "stop 40e-9" >> setup.txt
echo "rsource 50" >> setup.txt
echo "rload 100" >> setup.txt
.endc
.include $ROOT/benches/hbt_probes.inc
.end
