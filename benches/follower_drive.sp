follower drive into the if load: small-signal gain and 1 dB compression

xbias nbias cbb locm vdd_bias 0 bq_bias
vbias vdd vdd_bias 0
vsupply vdd 0 {vdd}

* load nodes as the core has them: 4 x 112 ohm of rsil to vdd, a tail's current drawn
* by a 20x copy of the reference, and the quad's differential signal current between
* them, so their level follows every corner and crossing
xrlp1 vdd loadp1 0 rsil w=2u l=31u
xrlp2 loadp1 loadp2 0 rsil w=2u l=31u
xrlp3 loadp2 loadp3 0 rsil w=2u l=31u
xrlp4 loadp3 loadp 0 rsil w=2u l=31u
xrln1 vdd loadn1 0 rsil w=2u l=31u
xrln2 loadn1 loadn2 0 rsil w=2u l=31u
xrln3 loadn2 loadn3 0 rsil w=2u l=31u
xrln4 loadn3 loadn 0 rsil w=2u l=31u
xsinkp loadp nbias 0 0 sg13_hv_nmos w=80u l=1u ng=8
xsinkn loadn nbias 0 0 sg13_hv_nmos w=80u l=1u ng=8
isignal loadp loadn sin(0 28u 100meg)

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
binput input 0 v = v(loadp) - v(loadn)
bvce vce 0 v = max(v(xbuffer.collector) - v(ifp), v(xbuffer.collector) - v(ifn))

.options method=gear reltol=1e-4 rshunt=1e12

.control
set num_threads=1
save difference input vce vbuffer#branch ifp ifn loadp

* signal current peaks, about 900 ohm of differential load turning each into a drive
* at the load nodes; the first gives about 50 mV, the level of the gain row (-30 dBm
* in, about 9 dB of gain)
let signal = vector(12)
let signal[0] = 56u
let signal[1] = 111u
let signal[2] = 167u
let signal[3] = 222u
let signal[4] = 278u
let signal[5] = 333u
let signal[6] = 389u
let signal[7] = 444u
let signal[8] = 500u
let signal[9] = 556u
let signal[10] = 667u
let signal[11] = 778u
let drive = vector(12)
let gain = vector(12)
let supply_a = 0
let vce_small = 0
let vce_large = 0
let if_cm_v = 0
let load_v = 0
let index = 0
repeat 12
  let peak = signal[index]
  alter @isignal[sin] = [ 0 $&peak 100meg ]
  tran 50p 60n
  * fundamentals by correlation over four periods
  let out_i = difference * sin(2 * pi * 100e6 * time)
  let out_q = difference * cos(2 * pi * 100e6 * time)
  let in_i = input * sin(2 * pi * 100e6 * time)
  let in_q = input * cos(2 * pi * 100e6 * time)
  meas tran out_i_sum integ out_i from=20n to=60n
  meas tran out_q_sum integ out_q from=20n to=60n
  meas tran in_i_sum integ in_i from=20n to=60n
  meas tran in_q_sum integ in_q from=20n to=60n
  let drive[index] = 2 * sqrt(in_i_sum^2 + in_q_sum^2) / 40n
  let gain[index] = sqrt(out_i_sum^2 + out_q_sum^2) / sqrt(in_i_sum^2 + in_q_sum^2)
  if index eq 0
    meas tran supply_run avg i(vbuffer) from=20n to=60n
    meas tran vce_run max vce from=20n to=60n
    meas tran if_cm_run avg ifp from=20n to=60n
    meas tran load_run avg loadp from=20n to=60n
    let supply_a = supply_run
    let vce_small = vce_run
    let if_cm_v = if_cm_run
    let load_v = load_run
  end
  if index eq 5
    meas tran vce_run max vce from=20n to=60n
    let vce_large = vce_run
  end
  let index = index + 1
end

* 1 dB compression, interpolated on the drive in dB
let gain_small = gain[0]
let limit = gain_small * 10^(-1/20)
let compression_v = 0
let index = 1
repeat 11
  if compression_v eq 0
    if gain[index] lt limit
      let previous = index - 1
      let share = (gain[previous] - limit) / (gain[previous] - gain[index])
      let compression_v = drive[previous] * (drive[index] / drive[previous])^share
    end
  end
  let index = index + 1
end

let drive_small_v = drive[0]
let buffer_gain_small = gain_small
let buffer_gain_large = gain[5]
let drive_large_v = drive[5]
let drive_top_v = drive[11]
let buffer_ma = supply_a * 1e3
let vce_max_v = max(vce_small, vce_large)
echo "drive_small_v = $&drive_small_v"
echo "buffer_gain_small = $&buffer_gain_small"
echo "drive_large_v = $&drive_large_v"
echo "buffer_gain_large = $&buffer_gain_large"
* a gain that never falls by 1 dB over the sweep leaves only a bound on the compression
if compression_v gt 0
  let p1db_in_v = compression_v
  let p1db_out_dbm = 10 * log10((compression_v * gain_small * 10^(-1/20))^2 / 2 / 100 / 1e-3)
  echo "p1db_in_v = $&p1db_in_v"
  echo "p1db_out_dbm = $&p1db_out_dbm"
else
  echo "p1db_above_v = $&drive_top_v"
end
echo "buffer_ma = $&buffer_ma"
echo "load_v = $&load_v"
echo "if_cm_v = $&if_cm_v"
echo "vce_max_v = $&vce_max_v"
.endc
.end
