buckle-quad DSB noise figure estimate from .noise with the LO frozen
.include $ROOT/cells/bq_downconverter.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/idle_logic.inc
.options method=gear reltol=1e-4 rshunt=1e12

vdd vdd 0 {vdd}
vlogic vlogic 0 {vlogic}

* rf generator behind 50 ohm, silent in .noise
vrf rfsource 0 dc 0 ac 0 sin(0 20m 10e9)
rrf rfsource rf 50

* lo: a 9.9 GHz generator for the gain run, and the held state of the match bench
* (Norton drive beside 50 ohm to locm) for .noise, switched off during the gain run
vlop losourcep 0 sin(0 0.447 9.9e9)
vlon losourcen 0 sin(0 -0.447 9.9e9)
rlop losourcep lop 50
rlon losourcen lon 50
iholdp xdut.locm xdut.lobp dc 12m
iholdn xdut.lobn xdut.locm dc 12m
rholdp xdut.lobp xdut.locm 50
rholdn xdut.lobn xdut.locm 50

* if load, 100 ohm differential
xloadp ifp ifmid 0 rsil w=2u l=13.2u
xloadn ifn ifmid 0 rsil w=2u l=13.2u

xlogic trim0 trim1 trim2 trim3 trim4 trim5 cmp_clk cmp vlogic 0 idle_logic
xdut rf lop lon ifp ifn trim0 trim1 trim2 trim3 trim4 trim5 cmp_clk cmp vdd vlogic 0 bq_downconverter

* poly resistor noise check: a 50 ohm rsil into a noiseless 50 ohm
vcheck checksource 0 dc 0 ac 0
xrcheck checksource checkout 0 rsil w=2u l=13.2u
rcheck checkout 0 50 noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set sqrnoise

* conversion gain with the held state switched off
alter iholdp = 0
alter iholdn = 0
alter rholdp = 1e12
alter rholdn = 1e12
save v(ifp) v(ifn) v(rfsource)
tran 1p 30n 0 2p
wrdata conversion.txt v(ifp) v(ifn) v(rfsource)

* device noise at the IF with the quad held
reset
alter iholdp = 12m
alter iholdn = 12m
alter rholdp = 50
alter rholdn = 50
alter @vlop[sin] = [ 0 0 9.9e9 ]
alter @vlon[sin] = [ 0 0 9.9e9 ]
noise v(ifp, ifn) vrf lin 1 100e6 100e6
let output_density = onoise_spectrum
echo "if_noise_v2 $&output_density" > setup.txt

noise v(checkout) vcheck lin 1 100e6 100e6
let check_density = onoise_spectrum
echo "check_noise_v2 $&check_density" >> setup.txt
echo "rf_hz 10e9" >> setup.txt
echo "if_hz 100e6" >> setup.txt
echo "start 10e-9" >> setup.txt
echo "stop 30e-9" >> setup.txt
echo "rsource 50" >> setup.txt
echo "rload 100" >> setup.txt
.endc
.end
