sar_loop: SAR, level shifters and comparator calibrating a bench stand-in of the IF

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/bq_sar_cosim.inc

vdd vdd 0 {vdd}
vlogic vlogic 0 {vlogic}

.param vcm = {1.22 + 0.72*(vdd - 2.5)}
.param offset_mv = 17
.param step_mv = 1.0

* 20 MHz clock with rising edges at 25 ns + n*50 ns, reset released at 60 ns
vclk clk 0 pulse(0 {vlogic} 25n 100p 100p 24.9n 50n)
vrst rst 0 pwl(0 {vlogic} 60n {vlogic} 60.1n 0)

xsar clk rst cmp trim0 trim1 trim2 trim3 trim4 trim5 cmp_clk done vlogic 0 bq_sar_cosim

* level shifters for the trim bits and the comparator clock
xshift0 trim0 trimhv0 trimb0 vdd vlogic 0 bq_levelshift
xshift1 trim1 trimhv1 trimb1 vdd vlogic 0 bq_levelshift
xshift2 trim2 trimhv2 trimb2 vdd vlogic 0 bq_levelshift
xshift3 trim3 trimhv3 trimb3 vdd vlogic 0 bq_levelshift
xshift4 trim4 trimhv4 trimb4 vdd vlogic 0 bq_levelshift
xshift5 trim5 trimhv5 trimb5 vdd vlogic 0 bq_levelshift
xshiftclk cmp_clk clk_hv clkb_hv vdd vlogic 0 bq_levelshift

* dac switch gates on every trim line
xswitch0 0 trimhv0 0 0 sg13_hv_nmos w=8u l=0.45u ng=2
xswitchb0 0 trimb0 0 0 sg13_hv_nmos w=8u l=0.45u ng=2
xswitch1 0 trimhv1 0 0 sg13_hv_nmos w=8u l=0.45u ng=2
xswitchb1 0 trimb1 0 0 sg13_hv_nmos w=8u l=0.45u ng=2
xswitch2 0 trimhv2 0 0 sg13_hv_nmos w=8u l=0.45u ng=2
xswitchb2 0 trimb2 0 0 sg13_hv_nmos w=8u l=0.45u ng=2
xswitch3 0 trimhv3 0 0 sg13_hv_nmos w=8u l=0.45u ng=2
xswitchb3 0 trimb3 0 0 sg13_hv_nmos w=8u l=0.45u ng=2
xswitch4 0 trimhv4 0 0 sg13_hv_nmos w=8u l=0.45u ng=2
xswitchb4 0 trimb4 0 0 sg13_hv_nmos w=8u l=0.45u ng=2
xswitch5 0 trimhv5 0 0 sg13_hv_nmos w=8u l=0.45u ng=2
xswitchb5 0 trimb5 0 0 sg13_hv_nmos w=8u l=0.45u ng=2

* IF stand-in: offset less one step per code, from both lines of every level-shifted bit
bstep steer 0 v = 0.5*((v(trimhv0) - v(trimb0)) + 2*(v(trimhv1) - v(trimb1)) + 4*(v(trimhv2) - v(trimb2))
+ + 8*(v(trimhv3) - v(trimb3)) + 16*(v(trimhv4) - v(trimb4)) + 32*(v(trimhv5) - v(trimb5)))/v(vdd)
bdiff diff 0 v = {offset_mv*1m} - {step_mv*1m}*v(steer)

* followers as 15 ohm sources into the 100 ohm differential load
bsrcp srcp 0 v = {vcm} + 0.65*v(diff)
bsrcn srcn 0 v = {vcm} - 0.65*v(diff)
rsrcp srcp ifp 15
rsrcn srcn ifn 15
rload ifp ifn 100

xcomparator ifp ifn clk_hv clkb_hv cmp vdd vlogic 0 bq_comparator

.options method=gear reltol=1e-4 rshunt=1e12
.tran 20p 450n

.control
set num_threads=1
save rst done trim0 trim1 trim2 trim3 trim4 trim5 ifp ifn vlogic
run

meas tran logic_level find v(vlogic) at=1n
let half_logic = logic_level/2

meas tran release when v(rst)=$&half_logic fall=1
meas tran finish when v(done)=$&half_logic rise=1
let cycles = ceil((finish - release)/50e-9)

* code held in reset, and the final code
let held = 0
let code = 0
let weight = 1
let bit = 0
repeat 6
  meas tran level find v(trim$&bit) at=50n
  let held = held + weight*(level gt half_logic)
  meas tran level find v(trim$&bit) at=440n
  let code = code + weight*(level gt half_logic)
  let weight = 2*weight
  let bit = bit + 1
end
let difference = v(ifp) - v(ifn)
meas tran residual find difference at=440n

let reset_code = held
let final_code = code
let residual_mv = residual*1e3
echo "reset_code = $&reset_code"
echo "final_code = $&final_code"
echo "cycles = $&cycles"
echo "residual_mv = $&residual_mv"
.endc

.end
