Mismatch
========

The integrator OTA offset and the untrimmed input offset are simulated over 30 mismatch samples at tt,
ss_cold and ff_hot. The kit's mismatch models are drawn with fixed seeds (sample n uses seed n), so a rerun
gives the same values. Every figure below is from the schematic netlists.

Running
-------

You run every sample and its statistics with::

    make mismatch

The target runs the ota_dc and offset_untrimmed benches of the mismatch configuration (signoff/mismatch/madder.toml)
through ``signoff sim`` with two ngspice runs at a time, and writes the log to runs/mismatch.txt. It is not part of
CI. The 90 ota_dc samples take about 90 CPU-s and the 90 offset samples about 1,700 CPU-s.

The OTA offset is offset_sys_mv of the ota_dc block bench, the input difference that the slow hold loop sets to null
the output. The gain is ota_gain_db of the same bench at 10 Hz. The untrimmed offset is the differential input
current of the offset_dc bench at the corner's own supply and temperature, averaged over the 13 DAC rotations of
codes 6 and 7, so unit mismatch cancels as it does in the loop.

Results
-------

Sigma is the sample standard deviation. The worst sample is the one farthest from zero, or the lowest gain.

===================== ======== ======== ======== ==========
Figure                Corner   Mean     Sigma    Worst
===================== ======== ======== ======== ==========
OTA offset (mV)       tt       -0.006   0.399    -1.117
OTA offset (mV)       ss_cold  -0.007   0.398    -1.096
OTA offset (mV)       ff_hot   -0.004   0.396    -1.126
OTA DC gain (dB)      tt       57.19    0.078    57.05
OTA DC gain (dB)      ss_cold  60.09    0.079    59.96
OTA DC gain (dB)      ff_hot   53.49    0.075    53.36
Untrimmed offset (nA) tt       0.58     6.66     14.73
Untrimmed offset (nA) ss_cold  0.64     7.45     16.99
Untrimmed offset (nA) ff_hot   0.52     5.82     12.31
===================== ======== ======== ======== ==========

Against the budget
------------------

=============================== ============= ================================ ========
Row                             Limit         Result                           Status
=============================== ============= ================================ ========
OTA offset sigma, every corner  at most 0.25  0.396 to 0.399 mV                missed
OTA DC gain, ff_hot             at least 52   53.36 dB in the lowest sample    met
Untrimmed offset, every sample  -75 to +80    -13.4 to +17.0 nA                met
=============================== ============= ================================ ========

The OTA offset sigma misses the corrected error budget at every corner by about 60%. Through the mixer's 200 kΩ
it gives a differential input of about 4.0 nA (0.12% FS) per sigma against the 2.5 nA (0.077%) allowed, and the
input-open trim search cannot see it. The OTA's input pair must be enlarged to meet the budget.

The trim adds s·5 nA for codes s from -16 to +15, a range of -80 to +75 nA, so it cancels untrimmed offsets from
-75 to +80 nA. The widest sample (+17.0 nA at ss_cold) leaves more than 58 nA of range, and the sigma of 5.8 to
7.5 nA is within the untrimmed offset budget of 10 nA.
