buckle-quad power cycle: every npn13G2's collector-emitter voltage through a supply that falls, stays off and returns
.include $ROOT/cells/bq_downconverter.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/idle_logic.inc
.options method=gear reltol=1e-4 rshunt=1e12

* up in 1 us, on for 5 us, down in 1 us, off for 10 us, back in 1 us
vdd vdd 0 pwl(0 0 1u {vdd} 6u {vdd} 7u 0 17u 0 18u {vdd})
vlogic vlogic 0 {vlogic}

* rf and lo ports terminated by idle generators; the run starts from zero on every
* node (uic), as at power-up
rrf rf 0 50
rlop lop 0 50
rlon lon 0 50

* if load, 100 ohm differential
xloadp ifp ifmid 0 rsil w=2u l=13.2u
xloadn ifn ifmid 0 rsil w=2u l=13.2u

xlogic trim0 trim1 trim2 trim3 trim4 trim5 cmp_clk cmp vlogic 0 idle_logic
xdut rf lop lon ifp ifn trim0 trim1 trim2 trim3 trim4 trim5 cmp_clk cmp vdd vlogic 0 bq_downconverter

.save @q.xdut.xcore.xqinp1.qnpn13g2[ie] @q.xdut.xcore.xqinp2.qnpn13g2[ie]
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 23u 0 5n uic
let tail = -1000 * (@q.xdut.xcore.xqinp1.qnpn13g2[ie] + @q.xdut.xcore.xqinp2.qnpn13g2[ie])
meas tran tail_ma find tail at=23u
.endc
.include $ROOT/benches/hbt_probes.inc
.end
