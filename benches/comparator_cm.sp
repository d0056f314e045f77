comparator_cm: bq_comparator at its operating common mode, an offset staircase and 1 mV decisions about the trip point

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vdd vdd 0 {vdd}
vlogic vlogic 0 {vlogic}

* ifp and ifn common mode follows the corner: 1.13 V at 2.375 V, 1.22 V at 2.5 V, 1.31 V at 2.625 V
.param vcm = {1.22 + 0.72*(vdd - 2.5)}
.param center = 0

* clock from a standard cell through a level shifter, evaluating 25 ns to 50 ns of every period
vclock clock_drive 0 pulse(0 {vlogic} 25n 100p 100p 24.9n 50n)
xclockbuf clock_std clock_drive vlogic 0 sg13g2_buf_2
xshift clock_std clk clkb vdd vlogic 0 bq_levelshift

* differential input at ifp/ifn: -1, +1, -1 mV about center for three periods each,
* then a staircase from -4 mV to +3.9 mV in 0.1 mV steps, one step a period
* the staircase is a ramp less a sawtooth, so each step is flat and changes 2 ns into the reset
vstair diff saw pwl(0 {center - 1m} 150n {center - 1m} 150.1n {center + 1m} 300n {center + 1m}
+ 300.1n {center - 1m} 452n {center - 1m} 452.1n -4.1m 4452.1n 3.9m)
vsaw saw 0 pulse(0 0.1m 452n 100p 49.8n 1p 50n)

* followers as 15 ohm sources into the 100 ohm differential load, so the sources carry 1.3 times the wanted difference
bsrcp srcp 0 v = {vcm} + 0.65*v(diff)
bsrcn srcn 0 v = {vcm} - 0.65*v(diff)
rsrcp srcp ifp 15
rsrcn srcn ifn 15
rload ifp ifn 100

xdut ifp ifn clk clkb cmp vdd vlogic 0 bq_comparator

* next-stage load on cmp
xcmpload cmp_std cmp vlogic 0 sg13g2_buf_1

.options method=gear reltol=1e-4 rshunt=1e12
.tran 20p 4480n

.control
set num_threads=1
save cmp clk ifp ifn diff vdd vlogic xdut.setb xdut.clearb
run

meas tran logic_level find v(vlogic) at=1n
let half_logic = logic_level/2
let common = (v(ifp) + v(ifn))/2
meas tran vcm_level find common at=1n

* offset from the first decision of 1 after a 0 on the staircase, less half a step
* each decision is read from the sr latch 20 ns into the reset that follows it, as the sar
* reads it, and the step's value 30 ns before that, at the source, because ifp/ifn and the
* filter nodes carry the kick
let previous = 1
let found = 0
let step = 0
repeat 80
  let sample_time = 520e-9 + 50e-9*step
  meas tran sample find v(cmp) at=$&sample_time
  let decided = sample gt half_logic
  if decided and (previous eq 0) and (found eq 0)
    let input_time = sample_time - 30e-9
    meas tran trip_input find v(diff) at=$&input_time
    let found = 1
  end
  let previous = decided
  let step = step + 1
end
let offset_mv = trip_input*1e3 - 0.05
set trip_value = "$&trip_input"

* kickback at ifp and ifn during the staircase
let kick_p = abs(v(ifp) - vcm_level - v(diff)/2)
let kick_n = abs(v(ifn) - vcm_level + v(diff)/2)
meas tran kick_p_max max kick_p from=500n to=4450n
meas tran kick_n_max max kick_n from=500n to=4450n
let kick_mv = max(kick_p_max, kick_n_max)*1e3
echo "offset_mv = $&offset_mv"
echo "kick_mv = $&kick_mv"

* decisions 1 mV either side of this sample's own trip point, so a sample whose offset
* exceeds 1 mV is still judged on whether it resolves one DAC step in time
alterparam center = $trip_value
reset
tran 20p 470n

meas tran logic_level find v(vlogic) at=1n
meas tran vdd_level find v(vdd) at=1n
let half_logic = logic_level/2
let half_vdd = vdd_level/2

* decisions at the end of each of the first nine periods, read through the reset that follows
let errors = 0
let period = 0
repeat 9
  let sample_time = 70e-9 + 50e-9*period
  meas tran sample find v(cmp) at=$&sample_time
  let expected = (period ge 3) and (period le 5)
  let decided = sample gt half_logic
  let errors = errors + abs(decided - expected)
  let period = period + 1
end

* delay from the level-shifted clock to the decision at the sr latch, where the input changes sign
let decided = min(v(xdut.setb), v(xdut.clearb))
meas tran delay_up trig v(clk) val=$&half_vdd td=170n rise=1 targ decided val=$&half_logic td=170n fall=1
meas tran delay_down trig v(clk) val=$&half_vdd td=320n rise=1 targ decided val=$&half_logic td=320n fall=1

let cmp_errors = errors
let decision_ns = max(delay_up, delay_down)*1e9
echo "cmp_errors = $&cmp_errors"
echo "decision_ns = $&decision_ns"
.endc

.end
