buckle-quad start-up: input-pair tail current and every npn13G2's collector-emitter voltage through a supply ramp
.include $ROOT/cells/bq_downconverter.spice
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

* if load, 100 ohm differential
xloadp ifp ifmid 0 rsil w=2u l=13.2u
xloadn ifn ifmid 0 rsil w=2u l=13.2u

xlogic trim0 trim1 trim2 trim3 trim4 trim5 cmp_clk cmp vlogic 0 idle_logic
xdut rf lop lon ifp ifn trim0 trim1 trim2 trim3 trim4 trim5 cmp_clk cmp vdd vlogic 0 bq_downconverter

* each tail is read as the emitter currents of its two cb units, because the units keep
* their names in the extracted core and the sinks do not
.save @q.xdut.xcore.xqinp1.qnpn13g2[ie] @q.xdut.xcore.xqinp2.qnpn13g2[ie]
.save @q.xdut.xcore.xqinn1.qnpn13g2[ie] @q.xdut.xcore.xqinn2.qnpn13g2[ie]
.save v(ifp) v(ifn)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let stop = ramp + 5e-6
let step = stop / 4000
tran 1n $&stop 0 $&step uic
let tailp = -(@q.xdut.xcore.xqinp1.qnpn13g2[ie] + @q.xdut.xcore.xqinp2.qnpn13g2[ie])
let tailn = -(@q.xdut.xcore.xqinn1.qnpn13g2[ie] + @q.xdut.xcore.xqinn2.qnpn13g2[ie])
let last = length(tailp) - 1
let tail = 1000 * tailp[last]
if tailn[last] < tailp[last]
  let tail = 1000 * tailn[last]
end
echo "tail_ma = $&tail"
let if_cm = (v(ifp)[last] + v(ifn)[last]) / 2
echo "if_cm_v = $&if_cm"
wrdata startup.txt tailp
echo "kick $&ramp" > setup.txt
echo "band 0.01" >> setup.txt
echo "final_span 1e-6" >> setup.txt
.endc
.include $ROOT/benches/hbt_probes.inc
.end
