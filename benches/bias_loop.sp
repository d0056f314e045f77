buckle-quad PTAT loop settling after a current kick
.include $ROOT/cells/bq_downconverter.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/idle_logic.inc
.options method=gear reltol=1e-4 rshunt=1e12

vdd vdd 0 {vdd}
vlogic vlogic 0 {vlogic}

* rf and lo ports terminated by idle generators
rrf rf 0 50
rlop lop 0 50
rlon lon 0 50

* if load, 100 ohm differential
xloadp ifp ifmid 0 rsil w=2u l=13.2u
xloadn ifn ifmid 0 rsil w=2u l=13.2u

xlogic trim0 trim1 trim2 trim3 trim4 trim5 cmp_clk cmp vlogic 0 idle_logic
xdut rf lop lon ifp ifn trim0 trim1 trim2 trim3 trim4 trim5 cmp_clk cmp vdd vlogic 0 bq_downconverter

* 10 uA for 20 ns drawn from the mirror gate of the ptat loop at 200 ns
ikick xdut.xbias.mirror 0 pulse(0 10u 200n 1n 1n 20n 1)

* the tail is read as the emitter currents of the two cb units, which keep their names
* in the extracted core
.save @q.xdut.xcore.xqinp1.qnpn13g2[ie] @q.xdut.xcore.xqinp2.qnpn13g2[ie]
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5n 3u 0 2n
let tail = -(@q.xdut.xcore.xqinp1.qnpn13g2[ie] + @q.xdut.xcore.xqinp2.qnpn13g2[ie])
wrdata kick.txt tail
echo "kick 200e-9" > setup.txt
echo "band 0.01" >> setup.txt
echo "final_span 500e-9" >> setup.txt
.endc
.end
