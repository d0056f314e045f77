follower drive into the if load

.param load_dc = 2.05
.param swing_pp = 0.6

xbias nbias cbb locm vdd_bias 0 bq_bias
vbias vdd vdd_bias 0
vsupply vdd 0 {vdd}

* load nodes, 450 ohm a side
vsourcep sourcep 0 sin({load_dc} {swing_pp/4} 100meg)
vsourcen sourcen 0 sin({load_dc} {-swing_pp/4} 100meg)
rsourcep sourcep loadp 450
rsourcen sourcen loadn 450

vbuffer vdd vdd_buffer 0
xbuffer loadp loadn ifp ifn nbias vdd_buffer 0 bq_buffer

* if load, 50 ohm a side
xloadp ifp middle 0 rsil w=10u l=71u
xloadn ifn middle 0 rsil w=10u l=71u

* comparator low-pass stand-in
xfilterp ifp filterp 0 rsil w=0.5u l=360u
xfiltercp filterp 0 cap_cmim w=26u l=26u
xfiltern ifn filtern 0 rsil w=0.5u l=360u
xfiltercn filtern 0 cap_cmim w=26u l=26u

bdiff difference 0 v = v(ifp) - v(ifn)
* fundamental by correlation over four periods
binphase inphase 0 v = v(difference)*sin(2*pi*100meg*time)
bquadrature quadrature 0 v = v(difference)*cos(2*pi*100meg*time)
bvce vce 0 v = max(v(xbuffer.collector) - v(ifp), v(xbuffer.collector) - v(ifn))

.options method=gear reltol=1e-4 rshunt=1e12
.tran 50p 60n

.meas tran inphase_sum integ v(inphase) from=20n to=60n
.meas tran quadrature_sum integ v(quadrature) from=20n to=60n
.meas tran out_max max v(difference) from=20n to=60n
.meas tran out_min min v(difference) from=20n to=60n
.meas tran supply_a avg i(vbuffer) from=20n to=60n
.meas tran vce_max_v max v(vce) from=20n to=60n
.meas tran if_cm_v avg par('(v(ifp)+v(ifn))/2') from=20n to=60n
.meas tran buffer_gain param='sqrt(inphase_sum^2 + quadrature_sum^2)*2/40n/(swing_pp/2)'
.meas tran buffer_gain_large param='(out_max - out_min)/swing_pp'
.meas tran buffer_ma param='supply_a*1e3'

.control
set num_threads=1
.endc
.end
