Mismatch
========

The integrator OTA offset and the untrimmed input offset are simulated over 30 mismatch samples at tt,
ss_cold and ff_hot. The kit's mismatch models are drawn with fixed seeds (sample n uses seed n), so a rerun
gives the same values. The figures of the Results table are from the schematic netlists (runs/mismatch.txt of 2026-12-24).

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

The same target then runs five mismatch samples through the whole modulator at tt (scripts/trim_samples.py, the
trim_sample bench of signoff/long/madder.toml, DAC array extracted), recorded in runs/mismatch_trimmed.txt and
below. Its two parts can be run alone, as they were here: the first writes runs/mismatch.txt, the second
runs/mismatch_trimmed.txt.

Results
-------

Sigma is the sample standard deviation. The worst sample is the one farthest from zero, or the lowest gain.

===================== ======== ======== ======== ==========
Figure                Corner   Mean     Sigma    Worst
===================== ======== ======== ======== ==========
OTA offset (mV)       tt       -0.003   0.218    -0.520
OTA offset (mV)       ss_cold  -0.004   0.217    -0.512
OTA offset (mV)       ff_hot   -0.002   0.219    -0.524
OTA DC gain (dB)      tt       66.67    0.063    66.56
OTA DC gain (dB)      ss_cold  67.96    0.060    67.86
OTA DC gain (dB)      ff_hot   65.27    0.060    65.17
Untrimmed offset (nA) tt       0.59     6.72     14.82
Untrimmed offset (nA) ss_cold  0.65     7.52     17.09
Untrimmed offset (nA) ff_hot   0.53     5.88     12.39
===================== ======== ======== ======== ==========

Against the budget
------------------

=============================== ============= ================================ ========
Row                             Limit         Result                           Status
=============================== ============= ================================ ========
OTA offset sigma, every corner  at most 0.25  0.217 to 0.219 mV                met
OTA DC gain, ff_hot             at least 52   65.17 dB in the lowest sample    met
Untrimmed offset, every sample  -75 to +80    -13.5 to +17.1 nA                met
=============================== ============= ================================ ========

The OTA offset reaches the input through the mixer's 200 kΩ, so a sigma of 0.219 mV gives a differential input
of about 2.2 nA (0.067% FS) against the 2.5 nA (0.077%) that the budget allows. The input-open trim search cannot
see this part of the offset. The OTA figures are from the present OTA, whose input pair has 384 µm² a device,
whose folding sinks have 784 µm² a stack, and whose common-mode sense is buffered by followers, so that it no
longer loads the outputs. The first OTA, with 144 µm² input devices, gave a sigma of 0.396 to
0.399 mV and missed the budget by about 60%.

The trim adds s·5 nA for codes s from -16 to +15, a range of -80 to +75 nA, so it cancels untrimmed offsets from
-75 to +80 nA. The widest sample (+17.1 nA at ss_cold) leaves more than 58 nA of range, and the sigma of 5.9 to
7.5 nA is within the untrimmed offset budget of 10 nA.

Trimmed offset through the whole modulator
------------------------------------------

make mismatch takes five fixed-seed mismatch samples at tt through the whole modulator (runs/mismatch_trimmed.txt,
netlist 2cea16ba6e14, the DAC array extracted and every other block schematic, the configuration's option set).
For each sample the bench

1. measures the sample's untrimmed offset on the whole modulator's netlist at DC (benches/offset_whole.sp: the
   marks forced through the 13 rotations of codes 6 and 7, the inputs held at vcmi, the ring's stage outputs held
   at the transfer deck's start levels, each point read at time 0 of a 1 ns transient). The modulator is the
   deck's first instance, as in the transfer deck, so both decks draw the same devices in the same order;
2. checks that they did: both decks print six bias nodes at their operating points, and the bench refuses a
   sample whose decks differ by more than 50 uV on any of them;
3. extracts the model of the sample from its block runs, and runs the trim search of rtl/trim_sar.sv around it
   in Icarus with the input open and the measured offset, as the trim bench does;
4. runs the whole modulator at zero input with the mixer attached and that code, 10 settling and 8 measured
   samples, and reads the charge-corrected mean.

No bench offset is added here: the sample's own offset is what the trim has to cancel.

.. list-table::
   :header-rows: 1

   * - Sample (seed)
     - Untrimmed offset, nA
     - Code
     - Corrected mean
     - Trimmed offset, % FS
   * - 1
     - -3.525
     - +1
     - 6.5052
     - +0.080
   * - 2
     - -1.202
     - 0
     - 6.5046
     - +0.072
   * - 3
     - -8.479
     - +2
     - 6.5018
     - +0.027
   * - 4
     - +12.166
     - -3
     - 6.5005
     - +0.008
   * - 5
     - +0.366
     - 0
     - 6.4975
     - -0.039

All five lie within the specification's 0.5% FS; the worst is sample 1 at +0.080% FS. The two decks of each sample
agreed within 0.95 uV on the bias nodes, no mark or override changed late, and the five samples took 17,901 CPU-s in
all (3,455 to 3,694 each), side by side on a machine that other runs shared.

Five samples show the part working over mismatch; they are not a yield figure. The trimmed offset includes the OTA
offset's current through the mixer, which the search cannot see.
