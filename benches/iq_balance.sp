buckle-quad iq pair rf split: ratio of the rf currents into the q and i quads, 8 to 12 GHz, both quads held
.include $ROOT/cells/bq_iq_downconverter.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/idle_logic.inc
.options method=gear reltol=1e-4 rshunt=1e12

vdd vdd 0 {vdd}
vlogic vlogic 0 {vlogic}

* rf generator, open-circuit ac 1 behind 50 ohm
vrf rfsource 0 dc 0 ac 1
rrf rfsource rf 50

* lo held as in iq_match, both quads in one state
iholdp xdut.locm xdut.lobp dc 12m
iholdn xdut.lobn xdut.locm dc 12m
rholdp xdut.lobp xdut.locm 50
rholdn xdut.lobn xdut.locm 50
rlop lop 0 50
rlon lon 0 50

* current sense at each load node
* a 0 V source in series with 1 nF shorts the node at rf and is open at dc, so the
* operating point is that of the bench without it
vsenseip senseip 0 0
vsensein sensein 0 0
vsenseqp senseqp 0 0
vsenseqn senseqn 0 0
csenseip xdut.loadip senseip 1n
csensein xdut.loadin sensein 1n
csenseqp xdut.loadqp senseqp 1n
csenseqn xdut.loadqn senseqn 1n

* if loads, 100 ohm differential each
xloadip ifip ifimid 0 rsil w=2u l=13.2u
xloadin ifin ifimid 0 rsil w=2u l=13.2u
xloadqp ifqp ifqmid 0 rsil w=2u l=13.2u
xloadqn ifqn ifqmid 0 rsil w=2u l=13.2u

xlogici trimi0 trimi1 trimi2 trimi3 trimi4 trimi5 cmpi_clk cmpi vlogic 0 idle_logic
xlogicq trimq0 trimq1 trimq2 trimq3 trimq4 trimq5 cmpq_clk cmpq vlogic 0 idle_logic

xdut rf lop lon ifip ifin ifqp ifqn trimi0 trimi1 trimi2 trimi3 trimi4 trimi5 trimq0 trimq1 trimq2 trimq3 trimq4 trimq5
+ cmpi_clk cmpq_clk cmpi cmpq vdd vlogic 0 bq_iq_downconverter

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
* tail sinks' drain voltage above saturation, the least of the eight
let margin = unitvec(8)
let margin[0] = v(xdut.xcore.emitp1a) - @n.xdut.xcore.xmsinkp1a.nsg13_hv_nmos[vdss]
let margin[1] = v(xdut.xcore.emitp1b) - @n.xdut.xcore.xmsinkp1b.nsg13_hv_nmos[vdss]
let margin[2] = v(xdut.xcore.emitp2a) - @n.xdut.xcore.xmsinkp2a.nsg13_hv_nmos[vdss]
let margin[3] = v(xdut.xcore.emitp2b) - @n.xdut.xcore.xmsinkp2b.nsg13_hv_nmos[vdss]
let margin[4] = v(xdut.xcore.emitn1a) - @n.xdut.xcore.xmsinkn1a.nsg13_hv_nmos[vdss]
let margin[5] = v(xdut.xcore.emitn1b) - @n.xdut.xcore.xmsinkn1b.nsg13_hv_nmos[vdss]
let margin[6] = v(xdut.xcore.emitn2a) - @n.xdut.xcore.xmsinkn2a.nsg13_hv_nmos[vdss]
let margin[7] = v(xdut.xcore.emitn2b) - @n.xdut.xcore.xmsinkn2b.nsg13_hv_nmos[vdss]
let sink_margin_v = vecmin(margin)
echo "sink_margin_v = $&sink_margin_v"
ac lin 41 8e9 12e9
wrdata balance.txt i(vsenseip) i(vsensein) i(vsenseqp) i(vsenseqn)
.endc
.end
