.subckt bq_lo_quadrature lobp lobn loip loin loqp loqn gnd

* Output k of each stage takes R from input k and C from input k - 90 degrees. The
* first stage takes 0 and 90 from lobp and 180 and 270 from lobn, so both quads still
* switch at the 1 GHz calibration LO, where the capacitors carry little.

* stage 1, pole 13.4 GHz
xr1a lobp s1a gnd rppd w=3.4u l=1.74u ; 153 ohm, rppd for its 170 ppm/K against rsil's 3100
xr1b lobp s1b gnd rppd w=3.4u l=1.74u
xr1c lobn s1c gnd rppd w=3.4u l=1.74u
xr1d lobn s1d gnd rppd w=3.4u l=1.74u
xc1a lobn s1a cap_cmim w=7.15u l=7.15u ; 78 fF
xc1b lobp s1b cap_cmim w=7.15u l=7.15u
xc1c lobp s1c cap_cmim w=7.15u l=7.15u
xc1d lobn s1d cap_cmim w=7.15u l=7.15u
cs1a s1a gnd 3f ; wire and bottom plate estimate
cs1b s1b gnd 3f
cs1c s1c gnd 3f
cs1d s1d gnd 3f

* stage 2, pole 9.4 GHz
xr2a s1a s2a gnd rppd w=3.9u l=3.44u ; 246 ohm
xr2b s1b s2b gnd rppd w=3.9u l=3.44u
xr2c s1c s2c gnd rppd w=3.9u l=3.44u
xr2d s1d s2d gnd rppd w=3.9u l=3.44u
xc2a s1d s2a cap_cmim w=6.7u l=6.7u ; 68 fF
xc2b s1a s2b cap_cmim w=6.7u l=6.7u
xc2c s1b s2c cap_cmim w=6.7u l=6.7u
xc2d s1c s2d cap_cmim w=6.7u l=6.7u
cs2a s2a gnd 3f ; wire and bottom plate estimate
cs2b s2b gnd 3f
cs2c s2c gnd 3f
cs2d s2d gnd 3f

* stage 3, pole 6.8 GHz
* One fF more on one output turns the quadrature by about 0.18 degree, and the quad
* bases' area mismatch gives about 0.7 fF rms an output, so this stage has the lowest
* pole and capacitors of twice the bases' load. The first stage is low enough in
* resistance to keep the base drive, at 8.5 dB of LO return loss.
xr3a s2a loip gnd rppd w=3.4u l=5.4u ; 431 ohm
xr3b s2b loqp gnd rppd w=3.4u l=5.4u
xr3c s2c loin gnd rppd w=3.4u l=5.4u
xr3d s2d loqn gnd rppd w=3.4u l=5.4u
xc3a s2d loip cap_cmim w=5.95u l=5.95u ; 54 fF, twice the bases' load
xc3b s2a loqp cap_cmim w=5.95u l=5.95u
xc3c s2b loin cap_cmim w=5.95u l=5.95u
xc3d s2c loqn cap_cmim w=5.95u l=5.95u

.ends bq_lo_quadrature
