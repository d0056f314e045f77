buckle-quad iq pair LO quadrature at the quad bases, 7.9 to 12 GHz, LO port match
.include $ROOT/cells/bq_iq_downconverter.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/idle_logic.inc
.options method=gear reltol=1e-4 rshunt=1e12

vdd vdd 0 {vdd}
vlogic vlogic 0 {vlogic}

* lo generator, 0 dBm available into 100 ohm differential, 50 ohm a side
vlop losourcep 0 dc 0 ac 0.447
vlon losourcen 0 dc 0 ac 0.447 180
rlop losourcep lop 50
rlon losourcen lon 50

* rf port terminated, if loads 100 ohm differential each
rrf rf 0 50
xloadip ifip ifimid 0 rsil w=2u l=13.2u
xloadin ifin ifimid 0 rsil w=2u l=13.2u
xloadqp ifqp ifqmid 0 rsil w=2u l=13.2u
xloadqn ifqn ifqmid 0 rsil w=2u l=13.2u

xlogici trimi0 trimi1 trimi2 trimi3 trimi4 trimi5 cmpi_clk cmpi vlogic 0 idle_logic
xlogicq trimq0 trimq1 trimq2 trimq3 trimq4 trimq5 cmpq_clk cmpq vlogic 0 idle_logic

xdut rf lop lon ifip ifin ifqp ifqn trimi0 trimi1 trimi2 trimi3 trimi4 trimi5 trimq0 trimq1 trimq2 trimq3 trimq4 trimq5
+ cmpi_clk cmpq_clk cmpi cmpq vdd vlogic 0 bq_iq_downconverter

.save v(xdut.loip) v(xdut.loin) v(xdut.loqp) v(xdut.loqn) v(xdut.locm) v(lop) v(lon)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
* the quad bases' common mode, which the lo amplifiers' loads set against locm
let base_common_mode_v = (v(xdut.loip) + v(xdut.loin) + v(xdut.loqp) + v(xdut.loqn)) / 4
let base_drop_mv = 1000 * (v(xdut.locm) - base_common_mode_v)
echo "base_common_mode_v = $&base_common_mode_v"
echo "base_drop_mv = $&base_drop_mv"
ac lin 42 7.9e9 12e9
wrdata band.txt v(xdut.loip) v(xdut.loin) v(xdut.loqp) v(xdut.loqn) v(lop) v(lon)
* three points a run, since ngspice sweeps one point for lin 2 and a waveform file
* needs two
ac lin 3 9.9e9 9.92e9
wrdata operating.txt v(xdut.loip) v(xdut.loin) v(xdut.loqp) v(xdut.loqn)
ac lin 3 1e9 1.02e9
wrdata calibration.txt v(xdut.loip) v(xdut.loin) v(xdut.loqp) v(xdut.loqn)
echo "open_circuit 0.894" > setup.txt
echo "sideband_hz 10e9" >> setup.txt
echo "calibration_hz 1e9" >> setup.txt
echo "operating_hz 9.9e9" >> setup.txt
echo "lo_band_start_hz 7.9e9" >> setup.txt
echo "lo_band_stop_hz 11.9e9" >> setup.txt
.endc
.end
