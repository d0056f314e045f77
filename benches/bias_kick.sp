bias cell loop settling after a current kick

.param tkick = 3u
.param kick_ua = 20
.param kick_ns = 50

* bias cell with stand-in loads on nbias, cbb and locm
.subckt loaded_bias supply tail tail_sink
xbias nbias cbb locm supply 0 bq_bias
xtailp tail_sink nbias 0 0 sg13_hv_nmos w=86u l=1u ng=8
xdegenp tail emitter_p 0 rsil w=4u l=9.4u
xcbp1 quad_p cbb emitter_p 0 npn13G2 Nx=1
xcbp2 quad_p cbb emitter_p 0 npn13G2 Nx=1
xtailn tail_n nbias 0 0 sg13_hv_nmos w=86u l=1u ng=8
xdegenn tail_n emitter_n 0 rsil w=4u l=9.4u
xcbn1 quad_n cbb emitter_n 0 npn13G2 Nx=1
xcbn2 quad_n cbb emitter_n 0 npn13G2 Nx=1
xquad1 load_p locm quad_p 0 npn13G2 Nx=1
xquad2 load_n locm quad_p 0 npn13G2 Nx=1
xquad3 load_p locm quad_n 0 npn13G2 Nx=1
xquad4 load_n locm quad_n 0 npn13G2 Nx=1
xloadp supply load_p 0 rsil w=2u l=128u
xloadn supply load_n 0 rsil w=2u l=128u
xfollowp follower nbias 0 0 sg13_hv_nmos w=320u l=1u ng=32
xfollown follower nbias 0 0 sg13_hv_nmos w=320u l=1u ng=32
xfollowr supply follower 0 rsil w=20u l=80u
xdac dac nbias 0 0 sg13_hv_nmos w=63u l=8u ng=9
xdacr supply dac 0 rsil w=2u l=1000u
.ends loaded_bias

vsupply supply 0 pwl(0 0 1u {vdd})

* quiet copy gives the settled value
xquiet supply tail_quiet tail_sink_quiet loaded_bias
vtail_quiet tail_quiet tail_sink_quiet 0

* kick that pulls the mirror gates down
xup supply tail_up tail_sink_up loaded_bias
vtail_up tail_up tail_sink_up 0
ikick_up xup.xbias.mirror 0 pulse(0 {kick_ua*1u} {tkick} 1n 1n {kick_ns*1n} 1)

* kick that pushes them up, toward the zero-current state
xdown supply tail_down tail_sink_down loaded_bias
vtail_down tail_down tail_sink_down 0
ikick_down 0 xdown.xbias.mirror pulse(0 {kick_ua*1u} {tkick} 1n 1n {kick_ns*1n} 1)

berror_up error_up 0 v = abs(i(vtail_up)/i(vtail_quiet) - 1)
berror_down error_down 0 v = abs(i(vtail_down)/i(vtail_quiet) - 1)

.options method=gear reltol=1e-4 rshunt=1e12
.tran 1n 5u

.meas tran tail_ma avg par('i(vtail_quiet)*1e3') from=2.5u to=2.9u
.meas tran peak_up max v(error_up) from={tkick} to=5u
.meas tran peak_down max v(error_down) from={tkick} to=5u
.meas tran end_up when v(error_up)=0.01 cross=last
.meas tran end_down when v(error_down)=0.01 cross=last
.meas tran settle_up_ns param='(end_up - tkick)*1e9'
.meas tran settle_down_ns param='(end_down - tkick)*1e9'
.meas tran settle_ns param='max(settle_up_ns, settle_down_ns)'
.meas tran kick_peak_pct param='max(peak_up, peak_down)*100'
.meas tran final_error_pct max par('max(v(error_up), v(error_down))*100') from=4.5u to=5u

.control
set num_threads=1
.endc
.end
