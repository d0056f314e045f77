buckle-quad iq pair supply current, both quads switching at a 9.9 GHz LO, with the reference and follower currents
.include $ROOT/cells/bq_iq_downconverter.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/idle_logic.inc
* reltol 1e-3 reads the supply within 0.1 uA of a 1e-4 run in three quarters of its time
.options method=gear reltol=1e-3 rshunt=1e12

vdd vdd 0 {vdd}
vlogic vlogic 0 {vlogic}

* own rail for the idle logic, so the supply figure holds the ip alone
vbench vbench 0 {vlogic}

* lo generator, 0 dBm available into 100 ohm differential
vlop losourcep 0 sin(0 0.447 9.9e9)
vlon losourcen 0 sin(0 -0.447 9.9e9)
rlop losourcep lop 50
rlon losourcen lon 50

* rf port terminated, if loads 100 ohm differential each
rrf rf 0 50
xloadip ifip ifimid 0 rsil w=2u l=13.2u
xloadin ifin ifimid 0 rsil w=2u l=13.2u
xloadqp ifqp ifqmid 0 rsil w=2u l=13.2u
xloadqn ifqn ifqmid 0 rsil w=2u l=13.2u

xlogici trimi0 trimi1 trimi2 trimi3 trimi4 trimi5 cmpi_clk cmpi vbench 0 idle_logic
xlogicq trimq0 trimq1 trimq2 trimq3 trimq4 trimq5 cmpq_clk cmpq vbench 0 idle_logic

xdut rf lop lon ifip ifin ifqp ifqn trimi0 trimi1 trimi2 trimi3 trimi4 trimi5 trimq0 trimq1 trimq2 trimq3 trimq4 trimq5
+ cmpi_clk cmpq_clk cmpi cmpq vdd vlogic 0 bq_iq_downconverter

.save i(vdd) i(vlogic) @n.xdut.xbias.xmnref.nsg13_hv_nmos[ids]
.save @n.xdut.xbufferi.xmp.nsg13_hv_nmos[ids] @n.xdut.xbufferi.xmn.nsg13_hv_nmos[ids]
.save @n.xdut.xbufferq.xmp.nsg13_hv_nmos[ids] @n.xdut.xbufferq.xmn.nsg13_hv_nmos[ids]
.control
set num_threads=1
tran 5p 1.22n 0 5p

* averages over 6 lo periods from 0.6 ns, where the lo coupling has settled to 1 uA
let from = 0.6e-9
let to = from + 6 / 9.9e9
meas tran vdd_a avg i(vdd) from=$&from to=$&to
meas tran vlogic_a avg i(vlogic) from=$&from to=$&to
meas tran reference_a avg @n.xdut.xbias.xmnref.nsg13_hv_nmos[ids] from=$&from to=$&to
let followers_i = @n.xdut.xbufferi.xmp.nsg13_hv_nmos[ids] + @n.xdut.xbufferi.xmn.nsg13_hv_nmos[ids]
let followers = followers_i + @n.xdut.xbufferq.xmp.nsg13_hv_nmos[ids] + @n.xdut.xbufferq.xmn.nsg13_hv_nmos[ids]
meas tran followers_a avg followers from=$&from to=$&to
let supply_ma = -1000 * (vdd_a + vlogic_a)
let reference_ua = 1e6 * reference_a
let followers_ma = 1000 * followers_a
echo "supply_ma = $&supply_ma"
echo "reference_ua = $&reference_ua"
echo "followers_ma = $&followers_ma"
.endc
.end
