Design review
=============

The plan of the modulator was reviewed before any circuit was designed, by reviewers who were given only the
requirements and the plan and who worked concrete cases through it. A second reading of the plan and the
specification added cases 11 to 15. Each case below failed on the plan as first written, or is a hazard the
plan must answer. The fix is part of the design, and the last column names the row or run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Overload lock-up. With the ring 20% fast, ictl lets it pass fs/2. A phase then toggles twice in a sample,
       the XOR reads fewer marks as the ring speeds up, and any input above about +0.5 FS (or a reset with every
       cell steered into inp) holds the integrator at its rail.
     - serious
     - Sticky override in the readout: rising and falling edges of p0 are counted between clock edges, two edges
       in one sample force every mark high until a sample with no edge on p0, and reset sets the override.
       The balanced ring sits at 1.25 times the zero-input frequency.
     - startup row at every corner; ``make overload`` (power-up at +0.9 FS, step from +1.2 to +0.9 FS, at
       ss_cold and ff_hot)
   * - 2
     - The loop coefficient scales with the unit current. With a plain 4-bit current code it reaches 2.4 at the
       fast corner, where the loop oscillates, and at the low end the trim step grows to 1.2% FS.
     - serious
     - iu0..iu3 are a two's complement fine adjustment, Iu = 250 nA (32 + u)/32 for u from -8 to +7.
     - ``make overload`` (transfer at u = -8 and +7, ff_hot)
   * - 3
     - With the input open for the trim search the integrator inputs lose the mixer's 2 pF, so the OTA's
       crossovers rise about 2.5 to 3 times and a loop with 60 degrees loses about half its margin.
     - serious
     - The loops bench runs with the mixer attached and with the input open.
     - pm_differential, pm_common_mode, pm_input_cm at mixer = 0 and 1, every corner; the planted fault
       cmfb_bypass_dropped
   * - 4
     - The trimmed offset exceeds 0.5% when a one-sided search residue, the state carried in a 128-code sum,
       the OTA offset through the mixer and drift add up at ss_cold.
     - serious
     - Sinks of at least 240 um2, OTA offset sigma at most 0.5 mV, OTA gain at least 46 dB, a rounding step in
       the search, the trimmed offset measured over 256 samples, the untrimmed offset taken over all 13
       rotations of the DAC.
     - offset_trimmed at every corner (pending until the array is drawn and the search exists)
   * - 5
     - A 2.5 um2 DAC unit in moderate inversion mismatches by 2.1 to 3.0% at ss_cold, above the 2% row.
     - serious
     - Each unit source is at least 10 um2 with W/L of about 1/4.
     - dac_unit_sigma, 30 samples at every corner
   * - 6
     - With the ring frequency proportional to ictl the loop coefficient is f_balanced/(It (R + 2/gm)), and the
       first resistor value gave 0.59 at tt and 0.40 at the slow end.
     - moderate
     - It (R + 2/gm) of about 0.25 V with the ring balanced near 640 kHz.
     - gm_ring block bench at every corner; transfer rows
   * - 7
     - CMFB sense resistors of 2 MOhm load the outputs and cut the OTA gain to 34 dB at ff_hot, an error of
       0.5% FS at +0.4 FS.
     - moderate
     - rhigh sense resistors of at least 8 MOhm, DC gain at least 46 dB at every corner.
     - loops bench (ota_gain_db, a lower bound) and ota_dc at every corner; transfer rows
   * - 8
     - NMOS pairs in the input common-mode servo have no tail room with their gates at 0.35 V, slow and cold.
     - moderate
     - PMOS input pairs biased from vbp and vbpc.
     - pm_input_cm and startup at ss_cold
   * - 9
     - A whole-modulator run of about 1,400 PSP devices was estimated at 7.5 CPU minutes against 5 budgeted.
     - moderate
     - The supply row shares the transfer run at zero input, and the CPU time of each long run is recorded.
       Measured, the case is worse than estimated: see the README on the transient stops and their CPU time.
     - README; transient_solver in signoff/pending
   * - 10
     - At 7 Ohm/sq an 8 MOhm rsil resistor needs over a million squares, and the 180 kOhm degeneration about
       26,000.
     - moderate
     - rhigh for the CMFB sense resistors and rppd for the degeneration; rsil stays the choice for low values.
     - README (resistor deviation)
   * - 11
     - The trim bench on corner models has almost no offset to trim, so a reversed or dead trim passes it.
     - serious
     - The trim bench adds a known offset current at the input (+37 nA at tt, -52 nA at ss_cold, +61 nA at
       ff_hot) to both the code calculation and the whole-modulator run.
     - offset_trimmed at every corner
   * - 12
     - A search that starts at every reset would mistrim a part that is reset with its mixer connected.
     - serious
     - The search logic is given a start input and keeps its code through a modulator reset.
     - not built yet (search logic pending)
   * - 13
     - The trimmed-offset budget sums to 0.53%, not 0.47%, and two counts of state in a 128-code sum can leave
       the search one code off where only s and s+1 are compared.
     - serious
     - The rounding step is to compare s-1, s and s+1 over longer sums, with the budget corrected.
     - not built yet (search logic pending)
   * - 14
     - A start-up bench that compares the loop with its own final state passes a loop stuck at a rail.
     - serious
     - settle_us counts from power-up until the input and output common modes are within 10 mV of vcmi and
       vcmo and the 8-sample mean code is within 0.5 of 6.5, and the bench fails if that is never reached.
     - startup row at every corner, and its unit tests
   * - 15
     - No row holds circuit noise, so the SNDR row of the model can pass a part that noise limits below 48 dB.
     - serious
     - The model is to take the input-referred noise estimated by .noise at each corner.
     - not built yet (model pending)
