buckle-quad delta-port match, 8 to 12 GHz, LO held in one switch state
.include $ROOT/cells/bq_downconverter.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/idle_logic.inc
.options method=gear reltol=1e-4 rshunt=1e12

vdd vdd 0 {vdd}
vlogic vlogic 0 {vlogic}

* rf generator, open-circuit ac 1 behind 50 ohm
vrf rfsource 0 dc 0 ac 1
rrf rfsource rf 50

* lo held: the quad bases driven dc-coupled through 50 ohm a side from 0.6 V either
* side of the common mode, which with the 50 ohm termination to locm puts them 0.3 V
* apart from it. Each drive is the Norton form, 12 mA beside 50 ohm to locm, so it
* needs no copy of the locm voltage and converges like the bare circuit.
iholdp xdut.locm xdut.lobp dc 12m
iholdn xdut.lobn xdut.locm dc 12m
rholdp xdut.lobp xdut.locm 50
rholdn xdut.lobn xdut.locm 50
rlop lop 0 50
rlon lon 0 50

* if load, 100 ohm differential
xloadp ifp ifmid 0 rsil w=2u l=13.2u
xloadn ifn ifmid 0 rsil w=2u l=13.2u

xlogic trim0 trim1 trim2 trim3 trim4 trim5 cmp_clk cmp vlogic 0 idle_logic

xdut rf lop lon ifp ifn trim0 trim1 trim2 trim3 trim4 trim5 cmp_clk cmp vdd vlogic 0 bq_downconverter

* absolute temperature for the thermal voltage
babsolute absolute 0 v = temper + 273.15

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
* the quad units lose their names in the extracted core, so the held state is read as the
* off units' vbe and the on to off ratio that their vbe difference gives
let quad_off_vbe_v = max(v(xdut.lobn) - v(xdut.xcore.quadp), v(xdut.lobn) - v(xdut.xcore.quadn))
let quad_ratio = exp((v(xdut.lobp) - v(xdut.lobn)) / (1.380649e-23 * v(absolute) / 1.602177e-19))
echo "quad_off_vbe_v = $&quad_off_vbe_v"
echo "quad_ratio = $&quad_ratio"
ac lin 41 8e9 12e9
wrdata match.txt v(rf)
.endc
.end
