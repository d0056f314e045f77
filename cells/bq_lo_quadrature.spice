.subckt bq_lo_quadrature lobp lobn loip loin loqp loqn gnd

* Output k of each stage takes R from input k and C from input k - 90 degrees. The
* first stage takes 0 and 90 from lobp and 180 and 270 from lobn, so both quads still
* switch at the 1 GHz calibration LO, where the capacitors carry little.

* stage 1, pole 6.9 GHz
xr1a lobp s1a gnd rppd w=4u l=3.9u ; 270 ohm, rppd for its 170 ppm/K against rsil's 3100
xr1b lobp s1b gnd rppd w=4u l=3.9u
xr1c lobn s1c gnd rppd w=4u l=3.9u
xr1d lobn s1d gnd rppd w=4u l=3.9u
xc1a lobn s1a cap_cmim w=7.5u l=7.5u ; 86 fF
xc1b lobp s1b cap_cmim w=7.5u l=7.5u
xc1c lobp s1c cap_cmim w=7.5u l=7.5u
xc1d lobn s1d cap_cmim w=7.5u l=7.5u
cs1a s1a gnd 3f ; wire and bottom plate estimate
cs1b s1b gnd 3f
cs1c s1c gnd 3f
cs1d s1d gnd 3f

* stage 2, pole 10.7 GHz
xr2a s1a s2a gnd rppd w=4u l=3.9u ; 270 ohm
xr2b s1b s2b gnd rppd w=4u l=3.9u
xr2c s1c s2c gnd rppd w=4u l=3.9u
xr2d s1d s2d gnd rppd w=4u l=3.9u
xc2a s1d s2a cap_cmim w=6u l=6u ; 55 fF
xc2b s1a s2b cap_cmim w=6u l=6u
xc2c s1b s2c cap_cmim w=6u l=6u
xc2d s1c s2d cap_cmim w=6u l=6u
cs2a s2a gnd 3f ; wire and bottom plate estimate
cs2b s2b gnd 3f
cs2c s2c gnd 3f
cs2d s2d gnd 3f

* stage 3, pole 16.6 GHz
xr3a s2a loip gnd rppd w=4u l=5.75u ; 390 ohm, so that it loads stage 2 less
xr3b s2b loqp gnd rppd w=4u l=5.75u
xr3c s2c loin gnd rppd w=4u l=5.75u
xr3d s2d loqn gnd rppd w=4u l=5.75u
xc3a s2d loip cap_cmim w=4u l=4u ; 25 fF
xc3b s2a loqp cap_cmim w=4u l=4u
xc3c s2b loin cap_cmim w=4u l=4u
xc3d s2c loqn cap_cmim w=4u l=4u

.ends bq_lo_quadrature
