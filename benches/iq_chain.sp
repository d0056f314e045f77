buckle-quad iq chain: supply ramp, reset, calibration of both paths at a 1 GHz LO, then 10 GHz RF at a 9.9 GHz LO
.include $ROOT/cells/bq_iq_downconverter.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/bq_iq_sar_cosim.inc
* reltol 1e-3 reads the gain about 0.1 dB below a 1e-4 run with a 2 ps step and takes
* three quarters of the time of 3e-4. xspice's own trtol of 1 is kept, because an override to 7
* read the gain 0.2 dB low at 3e-4 and 0.9 dB low at 1e-3.
.options method=gear reltol=1e-3 rshunt=1e12

* reset is released exactly at the earliest time the port description allows:
* 1 us after vdd has reached its final value and 100 ns after the calibration lo is applied
.param ramp = 1u
.param release = {ramp + 1u}
.param lo_on = {release - 100n}
.csparam threshold = {vlogic/2}
.csparam release = {ramp + 1u}

vdd vdd 0 pwl(0 0 {ramp} {vdd})
vlogic vlogic 0 {vlogic}

* own rail for the bench's clock and reset drivers, so the supply figure holds the ip alone
vbench vbench 0 {vlogic}

* operating switch, 22 ns after done
* 10 uA into 1 pF times the delay at 10 V/us, so the generators change on a fixed
* schedule after done, whenever the sar sets it
.param switch_delay = 22n
.csparam switch_delay = 22n
bdelay 0 timer i = v(done) > {vlogic/2} ? 10u : 0
ctimer timer 0 1p

* rf generator, -30 dBm available at 10 GHz once the switch is made
brf rfsource 0 v = v(timer) > {switch_delay * 1e7} ? 20m * sin(2 * pi * 10e9 * time) : 0
rrf rfsource rf 50

* lo generator
* two short probe tones, 0.447 V open circuit at 9.9 GHz and at 1 GHz, are applied
* well before the calibration lo, so the 1 GHz level of vlevel can be set from the
* quad base amplitudes they give. vlevel is altered before the lo is applied at lo_on.
.param probe_fast = {ramp + 0.5u}
.param probe_slow = {ramp + 0.51u}
.csparam probe_fast = {ramp + 0.5u}
.csparam probe_slow = {ramp + 0.51u}
vgatefast gatefast 0 pwl(0 0 {probe_fast} 0 {probe_fast + 10p} 1 {probe_fast + 4n} 1 {probe_fast + 4.01n} 0)
vgateslow gateslow 0 pwl(0 0 {probe_slow} 0 {probe_slow + 10p} 1 {probe_slow + 8n} 1 {probe_slow + 8.01n} 0)
vgateon gateon 0 pwl(0 0 {lo_on} 0 {lo_on + 10p} 1)
vlevel level 0 dc 0.447
blop lobenchp 0 v = v(timer) > {switch_delay * 1e7} ? 0.447 * sin(2 * pi * 9.9e9 * time) :
+ (v(gateon) * v(level) + v(gateslow) * 0.447) * sin(2 * pi * 1e9 * time) + v(gatefast) * 0.447 * sin(2 * pi * 9.9e9 * time)
blon lobenchn 0 v = v(timer) > {switch_delay * 1e7} ? -0.447 * sin(2 * pi * 9.9e9 * time) :
+ -(v(gateon) * v(level) + v(gateslow) * 0.447) * sin(2 * pi * 1e9 * time) - v(gatefast) * 0.447 * sin(2 * pi * 9.9e9 * time)
rlop lobenchp lop 50
rlon lobenchn lon 50

* if loads, 100 ohm differential each
xloadip ifip ifimid 0 rsil w=2u l=13.2u
xloadin ifin ifimid 0 rsil w=2u l=13.2u
xloadqp ifqp ifqmid 0 rsil w=2u l=13.2u
xloadqn ifqn ifqmid 0 rsil w=2u l=13.2u

* 20 MHz clock and reset, the clock starting with the lo
* the clock is held low through the supply ramp, where its edges only cost time steps
vclock clocksource 0 pulse(0 {vlogic} {lo_on} 100p 100p 24.9n 50n)
xclock clk clocksource vbench 0 sg13g2_buf_1
vreset resetsource 0 pwl(0 {vlogic} {release} {vlogic} {release + 100p} 0)
xreset rst resetsource vbench 0 sg13g2_buf_1

xsar clk rst cmpi cmpq trimi0 trimi1 trimi2 trimi3 trimi4 trimi5 trimq0 trimq1 trimq2 trimq3 trimq4 trimq5
+ cmpi_clk cmpq_clk done vlogic 0 bq_iq_sar_cosim
xdut rf lop lon ifip ifin ifqp ifqn trimi0 trimi1 trimi2 trimi3 trimi4 trimi5 trimq0 trimq1 trimq2 trimq3 trimq4 trimq5
+ cmpi_clk cmpq_clk cmpi cmpq vdd vlogic 0 bq_iq_downconverter

.save v(ifip) v(ifin) v(ifqp) v(ifqn) v(clk) v(rst) v(done) v(rfsource) i(vdd) i(vlogic)
.save v(trimi0) v(trimi1) v(trimi2) v(trimi3) v(trimi4) v(trimi5)
.save v(trimq0) v(trimq1) v(trimq2) v(trimq3) v(trimq4) v(trimq5)
.save v(xdut.loip) v(xdut.loin) v(xdut.loqp) v(xdut.loqn)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* calibration level
* each probe tone's amplitude at the quad bases, from its projection over whole
* periods once the coupling capacitors have settled
let probe_end = probe_slow + 9e-9
stop when time > $&probe_end
tran 10p 4u 0 1n uic
let drive_i = v(xdut.loip) - v(xdut.loin)
let drive_q = v(xdut.loqp) - v(xdut.loqn)
let fast_from = probe_fast + 1.5e-9
let fast_to = fast_from + 20 / 9.9e9
let slow_from = probe_slow + 2e-9
let slow_to = slow_from + 5e-9
let omega_fast = 2 * pi * 9.9e9
let omega_slow = 2 * pi * 1e9
let fast_ic = drive_i * cos(omega_fast * time)
let fast_is = drive_i * sin(omega_fast * time)
let fast_qc = drive_q * cos(omega_fast * time)
let fast_qs = drive_q * sin(omega_fast * time)
let slow_ic = drive_i * cos(omega_slow * time)
let slow_is = drive_i * sin(omega_slow * time)
let slow_qc = drive_q * cos(omega_slow * time)
let slow_qs = drive_q * sin(omega_slow * time)
meas tran fast_ic_integral integ fast_ic from=$&fast_from to=$&fast_to
meas tran fast_is_integral integ fast_is from=$&fast_from to=$&fast_to
meas tran fast_qc_integral integ fast_qc from=$&fast_from to=$&fast_to
meas tran fast_qs_integral integ fast_qs from=$&fast_from to=$&fast_to
meas tran slow_ic_integral integ slow_ic from=$&slow_from to=$&slow_to
meas tran slow_is_integral integ slow_is from=$&slow_from to=$&slow_to
meas tran slow_qc_integral integ slow_qc from=$&slow_from to=$&slow_to
meas tran slow_qs_integral integ slow_qs from=$&slow_from to=$&slow_to
let fast_i = 2 * sqrt(fast_ic_integral^2 + fast_is_integral^2) / (fast_to - fast_from)
let fast_q = 2 * sqrt(fast_qc_integral^2 + fast_qs_integral^2) / (fast_to - fast_from)
let slow_i = 2 * sqrt(slow_ic_integral^2 + slow_is_integral^2) / (slow_to - slow_from)
let slow_q = 2 * sqrt(slow_qc_integral^2 + slow_qs_integral^2) / (slow_to - slow_from)
let level = 0.447 * (fast_i / slow_i + fast_q / slow_q) / 2
let quad_drive_i_mv = 1000 * fast_i
let quad_drive_q_mv = 1000 * fast_q
let quad_drive_slow_i_mv = 1000 * slow_i * level / 0.447
echo "lo_level_v = $&level"
echo "quad_drive_i_mv = $&quad_drive_i_mv"
echo "quad_drive_q_mv = $&quad_drive_q_mv"
echo "quad_drive_calibration_estimate_i_mv = $&quad_drive_slow_i_mv"
alter vlevel dc = $&level
delete all

* run to reset release, then to done, then through both measuring windows
stop when time > $&release
resume

* calibration drive read back
* the lo amplifiers limit, so the drive that calibration applies is taken from the
* bases over the last 40 periods before reset release rather than scaled from the probes
let drive_i = v(xdut.loip) - v(xdut.loin)
let drive_q = v(xdut.loqp) - v(xdut.loqn)
let calibration_from = release - 40e-9
let calibration_ic = drive_i * cos(omega_slow * time)
let calibration_is = drive_i * sin(omega_slow * time)
let calibration_qc = drive_q * cos(omega_slow * time)
let calibration_qs = drive_q * sin(omega_slow * time)
meas tran calibration_ic_integral integ calibration_ic from=$&calibration_from to=$&release
meas tran calibration_is_integral integ calibration_is from=$&calibration_from to=$&release
meas tran calibration_qc_integral integ calibration_qc from=$&calibration_from to=$&release
meas tran calibration_qs_integral integ calibration_qs from=$&calibration_from to=$&release
let quad_drive_calibration_i_mv = 2000 * sqrt(calibration_ic_integral^2 + calibration_is_integral^2) / 40e-9
let quad_drive_calibration_q_mv = 2000 * sqrt(calibration_qc_integral^2 + calibration_qs_integral^2) / 40e-9
echo "quad_drive_calibration_i_mv = $&quad_drive_calibration_i_mv"
echo "quad_drive_calibration_q_mv = $&quad_drive_calibration_q_mv"
delete all
stop when v(done) > $&threshold
resume
let finish = time[length(time) - 1] + 43e-9
delete all
stop when time > $&finish
resume
wrdata iq_chain.txt v(ifip) v(ifin) v(ifqp) v(ifqn) v(clk) v(rst) v(done) v(rfsource) i(vdd) i(vlogic) v(trimi0) v(trimi1) v(trimi2) v(trimi3) v(trimi4) v(trimi5) v(trimq0) v(trimq1) v(trimq2) v(trimq3) v(trimq4) v(trimq5)
echo "rf_hz 10e9" > setup.txt
echo "if_hz 100e6" >> setup.txt
echo "calibration_hz 1e9" >> setup.txt
echo "lo_hz 9.9e9" >> setup.txt
echo "threshold $&threshold" >> setup.txt
echo "switch_delay $&switch_delay" >> setup.txt
echo "before_periods 40" >> setup.txt
echo "after_delay 10e-9" >> setup.txt
echo "after_periods 10" >> setup.txt
echo "settle 10e-9" >> setup.txt
echo "span 10e-9" >> setup.txt
echo "rsource 50" >> setup.txt
echo "rload 100" >> setup.txt
.endc
.include $ROOT/benches/iq_hbt_probes.inc
.end
