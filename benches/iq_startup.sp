buckle-quad iq pair start-up: every npn13G2's collector-emitter voltage through a supply ramp
.include $ROOT/cells/bq_iq_downconverter.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/idle_logic.inc
.options method=gear reltol=1e-4 rshunt=1e12
* ramp of a plain run, such as a crossing deck; signoff sets its own after the deck
.param ramp_us = 1
.csparam ramp = {ramp_us*1e-6}

vdd vdd 0 pwl(0 0 {ramp_us*1u} {vdd})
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
let stop = ramp + 5e-6
let step = stop / 4000
tran 1n $&stop 0 $&step uic
let last = length(v(ifip)) - 1
let ifi_cm = (v(ifip)[last] + v(ifin)[last]) / 2
let ifq_cm = (v(ifqp)[last] + v(ifqn)[last]) / 2
echo "ifi_cm_v = $&ifi_cm"
echo "ifq_cm_v = $&ifq_cm"
.endc
.include $ROOT/benches/iq_hbt_probes.inc
.end
