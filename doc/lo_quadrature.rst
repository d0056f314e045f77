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

Q leads I, so the bench reads sideband +1.

Values
------

.. list-table::
   :header-rows: 1

   * - stage
     - resistor
     - capacitor
     - pole
   * - 1
     - rppd 4 x 3.9 um, 270 ohm
     - cap_cmim 7.5 x 7.5 um, 86 fF
     - 6.9 GHz
   * - 2
     - rppd 4 x 3.9 um, 270 ohm
     - cap_cmim 6 x 6 um, 55 fF
     - 10.7 GHz
   * - 3
     - rppd 4 x 5.75 um, 390 ohm
     - cap_cmim 4 x 4 um, 25 fF
     - 16.6 GHz

The resistors are rppd because its sheet resistance moves by 170 ppm/K against 3100
ppm/K for rsil. With the kit's res and cap corners the RC product of rppd and cap_cmim
spans 0.80 (bcs at -40 C) to 1.22 (wcs at 85 C) of typical, where rsil spans 0.61 to
1.48. Two rppd stages still cannot cover that spread over 8 to 12 GHz within 1 degree,
so three stages are used.

The poles were placed with the quads' load included. Each output node carries two
npn13G2 bases and the 10 fF wire estimate of the IQ down-converter, and each inner node
carries a 3 fF wire and bottom-plate estimate. The last stage is raised to 390 ohm so
that it loads the second stage less. Lower
resistances in the first stage give more drive at the bases but load the 50 ohm
termination further, so the first stage sets the balance between base drive and LO
return loss.

Results
-------

Every figure comes from the schematic of the whole ``bq_iq_downconverter``, with the
logic inputs held by standard cells and the LO driven through 50 ohm a side at 0 dBm
available. The quadrature error is the worst magnitude from 8 to 12 GHz, and the IRR
bound is the image rejection of an ideal 90 degree combiner after the worst ratio and
the worst error. The base amplitude is the lesser differential amplitude of the two
quads.

.. list-table::
   :header-rows: 1

   * - figure
     - typical
     - slow_cold
     - fast_hot
     - ss_bcs
     - ff_wcs
   * - quadrature error, degrees
     - 0.452
     - 0.439
     - 0.451
     - 0.452
     - 0.433
   * - at, GHz
     - 8.3
     - 11.5
     - 10.1
     - 10.2
     - 11.3
   * - amplitude ratio Q to I, dB
     - 0.0004
     - 0.0005
     - 0.0007
     - 0.0008
     - 0.0005
   * - IRR bound, dB
     - 48.1
     - 48.3
     - 48.1
     - 48.1
     - 48.5
   * - LO return loss, worst 8 to 12 GHz, dB
     - 9.71
     - 9.43
     - 9.64
     - 8.09
     - 10.50
   * - base amplitude at 9.9 GHz, V
     - 0.169
     - 0.161
     - 0.174
     - 0.148
     - 0.183
   * - base amplitude at 1 GHz, V
     - 0.273
     - 0.256
     - 0.277
     - 0.213
     - 0.313
   * - base drop below locm, mV
     - 0.66
     - 0.54
     - 0.57
     - 0.18
     - 1.70
   * - run time, s
     - 5.0
     - 8.4
     - 9.3
     - 5.2
     - 12.7

The corners were run with ``signoff sim signoff/bq_iq.toml iq_quadrature --corner
CORNER``. The crossings of passives against transistors were run with ``tclsh
tools/crossing.tcl -mos ss -passives bcs -temp -40 -vdd 2.375 -vlogic 1.14 -bench
benches/iq_quadrature.sp -post benches/post/iq_quadrature.tcl -out FOLDER`` and with
``-mos ff -passives wcs -temp 85 -vdd 2.625 -vlogic 1.26`` in place of the first five
options.

The amplitude ratio stays near zero because the ladder and its load are symmetric. The
return loss is lowest at ss_bcs, where the rsil termination itself falls to about 34
ohm a side with its corner and temperature coefficient.

LO drive
--------

At 0 dBm and 9.9 GHz a 4 ns transient of the IQ pair at slow_cold (the deck
``iq_quadrature`` with sine sources in place of its ac sources) gives 0.164 V of
differential amplitude at the quad bases, close to the 0.161 V of the .ac. The
conversion deck of the single converter at slow_cold, with ``lobp`` and ``lobn`` saved
and its extracted core, gives 0.418 V there, which is 8.1 dB more. The single converter's conversion bench at slow_cold reads 8.91 dB of gain at 0
dBm and 8.39 dB at -8.15 dBm (``signoff sim signoff/buckle_quad.toml conversion
--corner slow_cold --at lo_dbm=-8.15``), so the drive left after the polyphase costs
about 0.5 dB of conversion gain. An LO amplifier between the polyphase and the quads is
not needed. The cost rests on the single converter's quads, which run at twice the
current of each IQ quad.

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

Planted fault
-------------

``tests/faults/polyphase_wrong_phase.patch`` takes the 270 degree capacitor of the
second stage from the 0 degree node of the first stage instead of the 180 degree node.
The quadrature error then reads 4.18 degrees at typical, 4.03 at slow_cold and 4.16 at
fast_hot, with up to 1.8 dB of amplitude ratio.
