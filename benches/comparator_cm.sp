comparator_cm: bq_comparator at its operating common mode, 1 mV decisions and an offset ramp

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vdd vdd 0 {vdd}
vlogic vlogic 0 {vlogic}

* ifp and ifn common mode follows the corner: 1.13 V at 2.375 V, 1.22 V at 2.5 V, 1.31 V at 2.625 V
.param vcm = {1.22 + 0.72*(vdd - 2.5)}

* clock from a standard cell through a level shifter, evaluating 25 ns to 50 ns of every period
vclock clock_drive 0 pulse(0 {vlogic} 25n 100p 100p 24.9n 50n)
xclockbuf clock_std clock_drive vlogic 0 sg13g2_buf_2
xshift clock_std clk clkb vdd vlogic 0 bq_levelshift

* differential input at ifp/ifn: -1, +1, -1 mV for three periods each, then a ramp from -6 to +6 mV over 60 periods
vdiff diff 0 pwl(0 -1m 150n -1m 150.1n 1m 300n 1m 300.1n -1m 450n -1m 450.1n -6m 3450n 6m)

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
.tran 20p 3500n

.control
set num_threads=1
save cmp clk ifp ifn diff vdd vlogic xdut.setb xdut.clearb
run

meas tran logic_level find v(vlogic) at=1n
meas tran vdd_level find v(vdd) at=1n
let half_logic = logic_level/2
let half_vdd = vdd_level/2
let common = (v(ifp) + v(ifn))/2
meas tran vcm_level find common at=1n

* decisions at the end of each of the first nine periods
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
* the latch input is timed, not cmp, because cmp does not move in a sample whose offset exceeds 1 mV
let decided = min(v(xdut.setb), v(xdut.clearb))
meas tran delay_up trig v(clk) val=$&half_vdd td=170n rise=1 targ decided val=$&half_logic td=170n fall=1
meas tran delay_down trig v(clk) val=$&half_vdd td=320n rise=1 targ decided val=$&half_logic td=320n fall=1

* offset from the first decision of 1 on the ramp, less half a ramp step
* the input is read at ifp/ifn, because the filter nodes carry the latch's own kick at that instant
meas tran trip when v(cmp)=$&half_logic rise=1 td=470n
meas tran trip_input find v(diff) at=trip

* kickback at ifp and ifn during the ramp
let kick_p = abs(v(ifp) - vcm_level - v(diff)/2)
let kick_n = abs(v(ifn) - vcm_level + v(diff)/2)
meas tran kick_p_max max kick_p from=500n to=3450n
meas tran kick_n_max max kick_n from=500n to=3450n

let cmp_errors = errors
let decision_ns = max(delay_up, delay_down)*1e9
let offset_mv = trip_input*1e3 - 0.1
let kick_mv = max(kick_p_max, kick_n_max)*1e3
echo "cmp_errors = $&cmp_errors"
echo "decision_ns = $&decision_ns"
echo "offset_mv = $&offset_mv"
echo "kick_mv = $&kick_mv"
.endc

.end
