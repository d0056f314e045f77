buckle-quad iq pair power cycle: every npn13G2's collector-emitter voltage through a supply that falls, stays off and returns
.include $ROOT/cells/bq_iq_downconverter.spice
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

* if loads, 100 ohm differential each
xloadip ifip ifimid 0 rsil w=2u l=13.2u
xloadin ifin ifimid 0 rsil w=2u l=13.2u
xloadqp ifqp ifqmid 0 rsil w=2u l=13.2u
xloadqn ifqn ifqmid 0 rsil w=2u l=13.2u

xlogici trimi0 trimi1 trimi2 trimi3 trimi4 trimi5 cmpi_clk cmpi vlogic 0 idle_logic
xlogicq trimq0 trimq1 trimq2 trimq3 trimq4 trimq5 cmpq_clk cmpq vlogic 0 idle_logic

xdut rf lop lon ifip ifin ifqp ifqn trimi0 trimi1 trimi2 trimi3 trimi4 trimi5 trimq0 trimq1 trimq2 trimq3 trimq4 trimq5
+ cmpi_clk cmpq_clk cmpi cmpq vdd vlogic 0 bq_iq_downconverter

.save v(ifip) v(ifin) v(ifqp) v(ifqn)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 23u 0 5n uic
let ifi_cm = (v(ifip) + v(ifin)) / 2
let ifq_cm = (v(ifqp) + v(ifqn)) / 2
meas tran ifi_cm_v find ifi_cm at=23u
meas tran ifq_cm_v find ifq_cm at=23u
.endc
.include $ROOT/benches/iq_hbt_probes.inc
.end
