buckle-quad tail sink margin: drain voltage above the saturation voltage, each side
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

* twins of the tail sinks
* the sinks lose their device names in the extracted core, so the saturation voltage
* is read from a copy of the same size at the same gate and drain voltage
etwinp twin_drainp 0 xdut.inp 0 1
etwinn twin_drainn 0 xdut.inn 0 1
xtwinp twin_drainp xdut.nbias 0 0 sg13_hv_nmos w=86u l=1u ng=8
xtwinn twin_drainn xdut.nbias 0 0 sg13_hv_nmos w=86u l=1u ng=8

.control
set num_threads=1
op
let drain_p_v = v(xdut.inp)
let drain_n_v = v(xdut.inn)
let vdsat_p_v = @n.xtwinp.nsg13_hv_nmos[vdss]
let vdsat_n_v = @n.xtwinn.nsg13_hv_nmos[vdss]
let margin_v = min(drain_p_v - vdsat_p_v, drain_n_v - vdsat_n_v)
let tail_p_ma = -1000 * (@q.xdut.xcore.xqinp1.qnpn13g2[ie] + @q.xdut.xcore.xqinp2.qnpn13g2[ie])
let tail_n_ma = -1000 * (@q.xdut.xcore.xqinn1.qnpn13g2[ie] + @q.xdut.xcore.xqinn2.qnpn13g2[ie])
let cbb_v = v(xdut.cbb)
let locm_v = v(xdut.locm)
let cb_vce_v = min(v(xdut.xcore.quadp) - v(xdut.xcore.emitp1), v(xdut.xcore.quadn) - v(xdut.xcore.emitn1))
echo "drain_p_v = $&drain_p_v"
echo "drain_n_v = $&drain_n_v"
echo "vdsat_p_v = $&vdsat_p_v"
echo "vdsat_n_v = $&vdsat_n_v"
echo "margin_v = $&margin_v"
echo "tail_p_ma = $&tail_p_ma"
echo "tail_n_ma = $&tail_n_ma"
echo "cbb_v = $&cbb_v"
echo "locm_v = $&locm_v"
echo "cb_vce_v = $&cb_vce_v"
.endc
.end
