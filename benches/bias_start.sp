bias cell start-up after a supply ramp

.param ramp_us = 1
.param settle_us = 4
.param tend = {(ramp_us+settle_us)*1u}
.param tavg = {(ramp_us+settle_us-0.5)*1u}

vsupply supply 0 pwl(0 0 {ramp_us*1u} {vdd})
vbias supply vdd_bias 0
xbias nbias cbb locm vdd_bias 0 bq_bias

* copy of the reference current
ecopy copy_drain 0 nbias 0 1
vref copy_drain ref_drain 0
xcopy ref_drain nbias 0 0 sg13_hv_nmos w=4u l=1u ng=1

* input pair stand-in
vtailp tail_p tail_p_sink 0
xtailp tail_p_sink nbias 0 0 sg13_hv_nmos w=86u l=1u ng=8
xdegenp tail_p emitter_p 0 rsil w=4u l=9.4u
xcbp1 quad_p cbb emitter_p 0 npn13G2 Nx=1
xcbp2 quad_p cbb emitter_p 0 npn13G2 Nx=1
xtailn tail_n nbias 0 0 sg13_hv_nmos w=86u l=1u ng=8
xdegenn tail_n emitter_n 0 rsil w=4u l=9.4u
xcbn1 quad_n cbb emitter_n 0 npn13G2 Nx=1
xcbn2 quad_n cbb emitter_n 0 npn13G2 Nx=1

* quad stand-in, lo at its common mode
xquad1 load_p locm quad_p 0 npn13G2 Nx=1
xquad2 load_n locm quad_p 0 npn13G2 Nx=1
xquad3 load_p locm quad_n 0 npn13G2 Nx=1
xquad4 load_n locm quad_n 0 npn13G2 Nx=1
xloadp supply load_p 0 rsil w=2u l=128u
xloadn supply load_n 0 rsil w=2u l=128u

* follower sinks and trim dac
xfollowp follower nbias 0 0 sg13_hv_nmos w=320u l=1u ng=32
xfollown follower nbias 0 0 sg13_hv_nmos w=320u l=1u ng=32
xfollowr supply follower 0 rsil w=20u l=80u
xdac dac nbias 0 0 sg13_hv_nmos w=63u l=8u ng=9
xdacr supply dac 0 rsil w=2u l=1000u

.options method=gear reltol=1e-4 rshunt=1e12
.tran 10n {tend}

.meas tran ref_a avg i(vref) from={tavg} to={tend}
.meas tran tail_a avg i(vtailp) from={tavg} to={tend}
.meas tran bias_a avg i(vbias) from={tavg} to={tend}
.meas tran cbb_v avg v(cbb) from={tavg} to={tend}
.meas tran locm_v avg v(locm) from={tavg} to={tend}
.meas tran nbias_v avg v(nbias) from={tavg} to={tend}
.meas tran tail_drain_v avg v(tail_p_sink) from={tavg} to={tend}
.meas tran ref_ua param='ref_a*1e6'
.meas tran tail_ma param='tail_a*1e3'
.meas tran bias_ma param='bias_a*1e3'

.control
set num_threads=1
.endc
.end
