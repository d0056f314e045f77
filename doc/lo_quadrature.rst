LO quadrature
=============

``bq_lo_quadrature`` splits the terminated LO of the IQ pair into the four phases that
drive the I and Q quads. It is a three-stage RC polyphase of rppd resistors and
cap_cmim capacitors, DC-coupled from ``lobp`` and ``lobn`` to the quad bases, so the
bases sit at the LO common mode ``locm`` without a bias network of their own.

Topology
--------

Output k of each stage is fed through a resistor from input k and through a capacitor
from input k - 90 degrees. The first stage takes its 0 and 90 degree inputs from
``lobp`` and its 180 and 270 degree inputs from ``lobn``. Half of the LO therefore
enters in the sequence that the ladder rejects, which costs 3 dB of drive, but both
quads receive the LO at any frequency. At the 1 GHz calibration LO the capacitors carry
little and both quads see the LO through the resistors, nearly in phase, with more
amplitude than at 10 GHz.

.. list-table::
   :header-rows: 1

   * - port
     - phase
     - drives
   * - ``lobp``, ``lobn``
     - LO after the coupling capacitors and the 100 ohm termination
     - first stage
   * - ``loip``, ``loin``
     - 0 and 180 degrees
     - I quad bases
   * - ``loqp``, ``loqn``
     - 90 and 270 degrees
     - Q quad bases

Q leads I by 90 degrees at the quad bases, so Q lags I by 90 degrees at the IF for the
wanted upper sideband (RF above the LO). The bench reads the error against that fixed
sign: a polyphase with its Q outputs crossed reads about 180 degrees, not 0.

Values
------

.. list-table::
   :header-rows: 1

   * - stage
     - resistor
     - capacitor
     - pole
   * - 1
     - rppd 3.4 x 1.74 um, 153 ohm
     - cap_cmim 7.15 x 7.15 um, 78 fF
     - 13.4 GHz
   * - 2
     - rppd 3.9 x 3.44 um, 246 ohm
     - cap_cmim 6.7 x 6.7 um, 68 fF
     - 9.4 GHz
   * - 3
     - rppd 3.4 x 5.4 um, 431 ohm
     - cap_cmim 5.95 x 5.95 um, 54 fF
     - 6.8 GHz

The resistors are rppd because its sheet resistance moves by 170 ppm/K against 3100
ppm/K for rsil. With the kit's res and cap corners the RC product of rppd and cap_cmim
spans 0.80 (bcs at -40 C) to 1.22 (wcs at 85 C) of typical, where rsil spans 0.61 to
1.48. Two rppd stages still cannot cover that spread over 8 to 12 GHz within 1 degree,
so three stages are used.

The poles were placed with the quads' load included. Each output node carries two
npn13G2 bases and the 10 fF wire estimate of the IQ down-converter, and each inner node
carries a 3 fF wire and bottom-plate estimate. The kit gives each quad device a 10% area
factor, which loads the outputs unequally through the base capacitance, about 0.7 fF
rms an output by estimate. The last stage therefore takes the lowest pole,
with capacitors of twice the bases' load, so that a given base mismatch moves its phase
less. The first stage is low in resistance to keep the drive at the bases, at the cost
of about 1.3 dB of LO return loss against the first design.

Results
-------

Every figure comes from the schematic of the whole ``bq_iq_downconverter``, with the
logic inputs held by standard cells and the LO driven through 50 ohm a side at 0 dBm
available. The quadrature error is the worst magnitude from 7.9 to 12 GHz against Q
leading I by 90 degrees, and the IRR bound is the image rejection of an ideal 90 degree
combiner after the worst ratio and the worst error. The base amplitude is the lesser
differential amplitude of the two quads; the return loss is the worst over the LO band,
7.9 to 11.9 GHz. The nominal columns are without mismatch, commit 67cb1ac.

.. list-table::
   :header-rows: 1

   * - figure
     - typical
     - slow_cold
     - fast_hot
     - ss_bcs
     - ff_wcs
   * - quadrature error, degrees
     - 0.215
     - 0.292
     - 0.191
     - 0.230
     - 0.323
   * - at, GHz
     - 11.5
     - 12
     - 9.5
     - 7.9
     - 12
   * - amplitude ratio Q to I, dB
     - 0.0002
     - 0.0005
     - 0.0006
     - 0.0007
     - 0.0005
   * - IRR bound, dB
     - 54.5
     - 51.9
     - 55.6
     - 54.0
     - 51.0
   * - LO return loss, worst 7.9 to 11.9 GHz, dB
     - 8.46
     - 8.26
     - 8.41
     - 7.30
     - 9.02
   * - base amplitude at 9.9 GHz, V
     - 0.170
     - 0.163
     - 0.175
     - 0.149
     - 0.185
   * - base amplitude at 1 GHz, V
     - 0.267
     - 0.250
     - 0.271
     - 0.209
     - 0.305
   * - base drop below locm, mV
     - 0.60
     - 0.49
     - 0.52
     - 0.17
     - 1.56

The corners were run with ``signoff sim signoff/bq_iq.toml iq_quadrature --corner
CORNER --samples 0``. The crossings of passives against transistors were run with
``tclsh tools/crossing.tcl -mos ss -passives bcs -temp -40 -vdd 2.375 -vlogic 1.14
-bench benches/iq_quadrature.sp -post benches/post/iq_quadrature.tcl -out FOLDER`` and
with ``-mos ff -passives wcs -temp 85 -vdd 2.625 -vlogic 1.26`` in place of the first
five options.

With mismatch, the row's 10 samples a corner (``signoff sim signoff/bq_iq.toml
iq_quadrature --corner CORNER``, the seeds that CI uses) read 0.19 to 0.67 degrees at
typical, 0.28 to 0.69 at slow_cold and 0.19 to 0.69 at fast_hot, all worst in sample 5,
with an amplitude ratio of at most 0.11 dB. The same design with other seeds read up to
0.94 degrees at typical (``doc/records/contributors_quadrature.txt``, the row all), so
the margin to 1 degree is smaller than CI's samples show. Giving one group of devices
its mismatch at a time, the quad devices set a standard deviation of 0.12 degree of the
worst error, the polyphase resistors 0.07 and the polyphase capacitors 0.02; the first
design read 0.15, 0.05 and 0.05, and 1.24 degrees at worst over 10 samples. The LO
amplifiers of the next step stand between the polyphase and the bases and take the
bases' mismatch off the ladder.

The amplitude ratio stays near zero without mismatch because the ladder and its load
are symmetric. The return loss is lowest at ss_bcs, where the rsil termination itself
falls to about 34 ohm a side with its corner and temperature coefficient.

LO drive
--------

With the first polyphase, at 0 dBm and 9.9 GHz a 4 ns transient of the IQ pair at
slow_cold (the deck ``iq_quadrature`` with sine sources in place of its ac sources) gave
0.164 V of differential amplitude at the quad bases, close to the 0.161 V of the .ac,
and the single converter's extracted core 0.418 V, 8.1 dB more. The single converter's
gain falls only 0.5 dB for that much less drive, which first suggested that the IQ
quads needed no LO amplifier. The IQ pair's own record of gain against LO drive
(``doc/records/first_iq_pair/iq_lo.txt``) shows the opposite: its gain still grows with drive, since
each IQ quad runs at half the single converter's current, and falls about 3 dB from 0
to -6 dBm. The present polyphase leaves 0.163 to 0.175 V at the corners, about the same.
The LO drive stays open (design review R36 and R41) for an LO amplifier between the
polyphase and each quad.

Failures met
------------

.. list-table::
   :header-rows: 1

   * - failure
     - cause
     - fix
   * - 0.91 degrees of quadrature error at typical with three 200 ohm stages at 5.2, 9.3
       and 16.8 GHz, with 8 dB of LO return loss, before the quad cells existed and with
       a stand-in load of two quads
     - the load of each stage on the one before and of the quad bases on the last stage
       move the ladder's notches, and low first-stage resistances load the termination
     - poles at 6.9, 10.7 and 16.6 GHz chosen with the loads included and a 390 ohm last
       stage, 0.45 degrees at every corner and crossing
   * - no two-stage design below 1 degree (2.4 degrees at best, with the same stand-in
       load)
     - the res and cap corners alone spread rppd's RC product by 1.5 to 1
     - three stages
   * - the bench's drive figures read no waveform
     - ngspice sweeps a single point for ``ac lin 2``, and a one-point sweep is refused
       as a waveform with no samples
     - three points a sweep for each drive frequency
   * - the crossing runs stop without figures
     - ``tools/crossing.tcl`` needs at least one figure from the deck itself, and every
       figure came from the post script
     - the deck prints the quad bases' common mode and its drop below ``locm``
   * - up to 1.24 degrees over 10 mismatch samples at typical with the 390 ohm, 25 fF
       last stage, against 0.45 without mismatch
     - the quad devices' 10% area factor loads the last stage unequally through the
       base capacitance
     - the last stage at the lowest pole (6.8 GHz) with 54 fF capacitors, the first
       stage at 153 ohm for the drive; 0.67 to 0.69 degrees at worst on CI's samples

Planted fault
-------------

``tests/faults/polyphase_wrong_phase.patch`` takes the 270 degree capacitor of the
second stage from the 0 degree node of the first stage instead of the 180 degree node.
The quadrature error then reads 4.18 degrees at typical, 4.03 at slow_cold and 4.16 at
fast_hot, with up to 1.8 dB of amplitude ratio.

LO amplifiers
-------------

The polyphase now drives the bases of one LO amplifier a quad (``bq_lo_amplifier``), and
the amplifiers drive the quad bases. The amplitudes in ``iq_quadrature`` are therefore
the amplifiers' small-signal output (0.42 to 0.46 V at 9.9 GHz over the corners). The
pair limits at 0 dBm, and the large-signal drive at the quad bases is 0.275 V at typical,
0.252 V at slow_cold and 0.297 V at fast_hot, 0.194, 0.185 and 0.202 V at -6 dBm (a
transient of the LO alone at 9.9 GHz, fundamental from ngspice's ``fourier``,
schematic, commit ea299b9). The polyphase itself is unchanged, and its output into the
amplifier reads 0.168 V at typical. The quadrature error is read through the amplifiers,
whose pair adds its own area mismatch (design notes, LO amplifiers).
