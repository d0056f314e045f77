model block: comparator low-pass, decision delay and trip point
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vdd vdd 0 {vdd}
vlogic vlogic 0 {vlogic}

* if common mode, which the model bench sets from the loads run of the same corner
.param vcm = 1.2

* clock from a standard cell through a level shifter, high from 125 ns in the second half
* of every 50 ns period
vclock clock_drive 0 pulse(0 {vlogic} 125n 100p 100p 24.9n 50n)
xclockbuf cmp_clk clock_drive vlogic 0 sg13g2_buf_2
xshift cmp_clk clk clkb vdd vlogic 0 bq_levelshift

* differential input: a 10 mV step at 10 ns for the low-pass, then from 100 ns one level
* a period, each set 2 ns into the reset: -1, +1 and -1 mV for the delays, then -0.9 to
* +0.9 mV in 0.2 mV steps for the trip point
vdiff diff 0 pwl(0 0 10n 0 10.01n 10m 102n 10m 102.01n -1m 152n -1m 152.01n 1m
+ 202n 1m 202.01n -1m 252n -1m 252.01n -0.9m 302n -0.9m 302.01n -0.7m 352n -0.7m 352.01n -0.5m
+ 402n -0.5m 402.01n -0.3m 452n -0.3m 452.01n -0.1m 502n -0.1m 502.01n 0.1m 552n 0.1m
+ 552.01n 0.3m 602n 0.3m 602.01n 0.5m 652n 0.5m 652.01n 0.7m 702n 0.7m 702.01n 0.9m)

* followers as 15 ohm sources into the 100 ohm differential load
bsrcp srcp 0 v = {vcm} + 0.65*v(diff)
bsrcn srcn 0 v = {vcm} - 0.65*v(diff)
rsrcp srcp ifp 15
rsrcn srcn ifn 15
rload ifp ifn 100

xdut ifp ifn clk clkb cmp vdd vlogic 0 bq_comparator
xcmpload cmp_buffered cmp vlogic 0 sg13g2_buf_1

.options method=gear reltol=1e-4 rshunt=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save cmp cmp_clk ifp ifn xdut.fp xdut.fn vlogic
tran 20p 780n 0 100p

meas tran logic_level find v(vlogic) at=1n
let half_logic = logic_level / 2

* filter step
let filtered = v(xdut.fp) - v(xdut.fn)
let input = v(ifp) - v(ifn)
wrdata comparator_step.txt filtered input

* decisions, read 20 ns into the reset after each
let decisions = vector(13)
let index = 0
repeat 13
  let sample_time = 170e-9 + 50e-9 * index
  meas tran sample find v(cmp) at=$&sample_time
  let decisions[index] = sample gt half_logic
  let index = index + 1
end
let delay_errors = abs(decisions[0] - 0) + abs(decisions[1] - 1) + abs(decisions[2] - 0)
echo "delay_errors = $&delay_errors"

* trip point between the last 0 and the first 1 of the staircase
let trip_mv = 99
let index = 3
repeat 10
  if (decisions[index] eq 1) and (trip_mv eq 99)
    let trip_mv = -1.0 + 0.2 * (index - 3)
  end
  let index = index + 1
end
echo "trip_mv = $&trip_mv"

* delay from cmp_clk to cmp, rising and falling
meas tran delay_up trig v(cmp_clk) val=$&half_logic td=170n rise=1 targ v(cmp) val=$&half_logic td=170n rise=1
meas tran delay_down trig v(cmp_clk) val=$&half_logic td=220n rise=1 targ v(cmp) val=$&half_logic td=220n fall=1
let delay_up_ns = delay_up * 1e9
let delay_down_ns = delay_down * 1e9
echo "delay_up_ns = $&delay_up_ns"
echo "delay_down_ns = $&delay_down_ns"
echo "step_start 10e-9" > comparator_setup.txt
echo "step_stop 100e-9" >> comparator_setup.txt
echo "settle_span 20e-9" >> comparator_setup.txt
.endc
.end
