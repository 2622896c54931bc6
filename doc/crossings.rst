Block benches at the range crossings
====================================

The sign-off corners move supply, temperature and passives together with the transistors. The ss_cold corner
is slow at 1.08 V and −20 C with slow passives, and ff_hot is fast at 1.32 V and 85 C with fast passives. The
specification's ranges (1.08 to 1.32 V, −20 to 85 C) also allow the crossings below, and every block bench is
run once at each of them, outside CI. The figures are schematic.

.. list-table::
   :header-rows: 1
   :widths: 18 10 10 10 10 10 10

   * - Corner
     - MOS
     - vdd (V)
     - temp (C)
     - res
     - cap
     - hbt
   * - ss_cold_high
     - ss
     - 1.32
     - −20
     - wcs
     - wcs
     - wcs
   * - ff_hot_low
     - ff
     - 1.08
     - 85
     - bcs
     - bcs
     - bcs
   * - ss_bcs
     - ss
     - 1.2
     - 27
     - bcs
     - bcs
     - bcs
   * - ff_wcs
     - ff
     - 1.2
     - 27
     - wcs
     - wcs
     - wcs

The corners are defined in signoff/crossings/madder.toml, a configuration of kind models with the block benches
only. CI runs the configurations at the top of signoff/ and never this one. You run them with::

    make crossings

which calls ``signoff sim signoff/crossings/madder.toml BENCH --corner CORNER --schematic`` for each bench and
corner, a bench's four corners side by side, and writes each bench's figures and CPU time to
runs/crossings/BENCH.txt. ``make crossings CROSSING_BENCHES="..."`` runs some benches and leaves the other
records as they are. readout_dig runs at ss_cold_high and ff_wcs with a maximum step of 0.5 ns (``--at tmax=0.5n``,
set in the Makefile), since it stopped at both with ngspice's implied 1 ns (Findings, below). The tt column below comes from
``signoff sim signoff/madder.toml BENCH --corner tt --schematic``. The --schematic flag keeps the DAC on its
schematic at tt too, so both columns compare the same netlists.

Results
-------
.. list-table::
   :header-rows: 1
   :widths: 12 20 10 12 12 10 10

   * - Bench
     - Figure
     - tt
     - ss_cold_high
     - ff_hot_low
     - ss_bcs
     - ff_wcs
   * - bias_dc
     - iu_0_na
     - 249.7
     - 249.7
     - 250.4
     - 249
     - 250.2
   * - bias_dc
     - idd_bias_ua
     - 5.882
     - 5.832
     - 5.972
     - 5.935
     - 5.858
   * - ota_dc
     - ota_gain_db
     - 66.69
     - 68.37
     - 64.83
     - 66.49
     - 67.01
   * - ota_dc
     - gain_swing_high_db
     - 66.56
     - 68.3
     - 63.65
     - 66.35
     - 66.88
   * - ota_dc
     - pcas_high_margin_mv
     - 109.1
     - 251.2
     - -34.0
     - 117.3
     - 101.9
   * - ota_dc
     - ncas_low_margin_mv
     - 77.55
     - 103.3
     - 46.07
     - 80.39
     - 76.56
   * - ota_dc
     - vocm_mv
     - 2.657
     - 4.411
     - 0.03174
     - 3.81
     - 1.479
   * - icm_dc
     - vincm_mv
     - -1.874
     - -0.3933
     - -3.29
     - 0.2632
     - -4.922
   * - icm_dc
     - sink_margin_mv
     - 152.1
     - 178.6
     - 117.4
     - 152.2
     - 151.1
   * - gm_dc
     - gm_us
     - 7.085
     - 6.912
     - 7.219
     - 7.465
     - 6.767
   * - gm_dc
     - ictl_balanced_ua
     - 1.761
     - 1.619
     - 1.899
     - 1.67
     - 1.851
   * - ring_tune
     - f_1u
     - 3.788e+05
     - 3.520e+05
     - 4.004e+05
     - 4.178e+05
     - 3.447e+05
   * - ring_tune
     - kro_1u
     - 3.700e+11
     - 3.434e+11
     - 3.910e+11
     - 4.097e+11
     - 3.353e+11
   * - ring_tune
     - phases_500n
     - 13
     - 13
     - 13
     - 13
     - 13
   * - ring_tune
     - phases_2u
     - 13
     - 13
     - 13
     - 13
     - 13
   * - dac_dc
     - iunit_mean_na
     - 249.7
     - 249.7
     - 250.3
     - 249
     - 250.1
   * - dac_dc
     - margin_unit_mv
     - 94.13
     - 86.93
     - 101.6
     - 94.98
     - 92.96
   * - dac_dc
     - margin_sink_mv
     - 154
     - 179.4
     - 120.5
     - 152.3
     - 155.9
   * - dac_dc
     - q_net_fc
     - -5.845e-05
     - -6.22e-05
     - -5.143e-05
     - -4.98e-05
     - -6.297e-05
   * - trim_dc
     - trim_step_min_na
     - 4.999
     - 4.994
     - 5.013
     - 4.975
     - 5.023
   * - trim_dc
     - trim_step_max_na
     - 5.03
     - 5.027
     - 5.034
     - 5.009
     - 5.046
   * - trim_dc
     - trim_error_max_na
     - 0.4254
     - 0.3718
     - 0.4945
     - 0.108
     - 0.6984
   * - gm_ring
     - f_balanced
     - 6.393e+05
     - 5.439e+05
     - 7.346e+05
     - 6.749e+05
     - 6.041e+05
   * - gm_ring
     - lambda
     - 0.78
     - 0.691
     - 0.868
     - 0.919
     - 0.663
   * - readout_dig
     - code_mean
     - 6.5021
     - 6.5021
     - 6.5023
     - 6.5018
     - 6.5025
   * - readout_dig
     - supply current (uA)
     - 3.392
     - 3.658
     - 4.028
     - 3.255
     - 3.659

The tt column of gm_ring is the gm_ring bench at tt in the quantizer table of doc/verification.rst (Quantizer and model).

Findings
--------
ring_tune first gave no figures at ss_cold_high and ff_wcs, because its window was sized for 550 kHz/uA and the
third rise of p0 at 500 nA came after the end of the transient. The window is now sized for 300 kHz/uA, and on the
present ring it gives 345 to 418 kHz at 1 uA across the crossings (379 kHz at tt), with all 13 phases toggling at
every current.

ota_dc at ff_hot_low leaves the PMOS cascode of the OTA held at +0.3 V differential output 34 mV short of
saturation by the kit's estimate (pcas_high_margin_mv = −34.0). The open-loop gain at that swing is still 63.6 dB,
against 52 dB at ff_hot in the Architecture, Error and noise budget, so the case is kept listed and not mended.
Narrower cascodes that clear it cost the top current source its margin. The ota_dc figures are from the present
OTA, with the follower-buffered common-mode sense. The first OTA was 38 mV short at this crossing.

Its effect on a figure, estimated from these gains and not run: the OTA's finite gain leaves vop − von divided by
the gain across the mixer's 200 kΩ, so at 0.3 V the input error current moves from 0.3 V / (1,745 × 200 kΩ) at
64.8 dB to 0.3 V / (1,524 × 200 kΩ) at 63.6 dB, by 0.12 nA, 0.004% FS on the transfer error, against a limit
of 2% FS. The ota_dc bench holds the bias voltages and common modes on ideal stand-ins, so this estimate is only
as good as that bench; the design review's case 39 found the NMOS cascodes further into triode on the bias block's
own outputs at this crossing, and that case is open with its own runs.

Every other block keeps its operating point. The DAC unit current stays within 0.4% of 250 nA, the trim steps
lie between 4.97 and 5.05 nA, and the loop coefficient from gm_ring is 0.69 (ss_cold_high), 0.87 (ff_hot_low),
0.92 (ss_bcs) and 0.66 (ff_wcs), inside the 0.45 to 1.3 of the Architecture, Loop budget.

readout_dig runs a synthetic ring of 13 phases at 512 kHz, a quarter of the 2.048 MHz clock, for 40 us through the
readout into the DAC switch load, so each sample sees 6.5 edges on average. code_mean is the mean number of marks
high from 8.8125 to 39.8125 us and idd_avg the mean supply current over the same span, both read by .meas. The
readout gives 6.5018 to 6.5025 at every crossing, within 0.04% of the 6.5 set by the bench, and draws 3.25 to 4.03
uA; at tt it gives 6.5021 and 3.39 uA (``signoff sim signoff/madder.toml readout_dig --corner tt --schematic``,
4,629 CPU-s). The supply current is idd_avg with its sign turned, since the bench reads the current into the
supply's positive pin. With ngspice's implied 1 ns maximum step the bench first stopped on "timestep too small" at
ss_cold_high (2.028 us, node clk, 388 CPU-s) and at ff_wcs (27.7943 us, node rst_n, 5,129 CPU-s), in earlier make
crossings runs whose records were not kept. At 0.5 ns both finished. The runs of runs/crossings/readout_dig.txt took
6,125 CPU-s at ss_cold_high, 4,180 at ff_hot_low, 4,681 at ss_bcs and 5,493 at ff_wcs, the four side by side on the
8-core machine.

integrator_step was run at ff_hot_low only, where the OTA's transconductance is the lowest of its runs (60.9 uS,
72.5 uS at tt), with ``signoff sim signoff/crossings/madder.toml integrator_step --corner ff_hot_low --schematic``
(356 CPU-s). One DAC cell moved for one period shows 0.464 of its charge in vop − von within its own sample and
0.348 in the next, with a wrong-way excursion of 3.71 mV and 194 ns to 90% of the new slope; the fit puts the
right-half-plane zero at 1.02 MHz, against 1.06 MHz from gm/Cint, and the pole at 3.01 MHz. doc/verification.rst,
Integrator lag, has the other corners. The other three crossings of this bench were not run.

The bias_dc, ota_dc, icm_dc, gm_dc, dac_dc and trim_dc rows are from the make crossings run of 14:48 to 14:51 UTC on
2026-12-24 (runs/crossings/BENCH.txt), the gm_ring rows from the make crossings run of gm_ring alone on 2026-12-25
(12:52 to 13:14 UTC, 1,157 to 1,332 CPU-s a crossing), and the ring_tune rows from the make crossings run of
ring_tune alone on 2026-12-25 (18:40 to 20:07 UTC, 2,216 to 2,353 CPU-s a crossing, beside about twenty other
runs); both are of the present ring, with ring_tune's flip-flops clocked. Its tt column is
``signoff sim signoff/madder.toml ring_tune --corner tt --schematic`` of the same day (1,913 CPU-s). The rows of the
other benches are of the present circuit, whose change touches only the ring.
