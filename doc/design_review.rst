Design review
=============

The plan of the modulator was reviewed before any circuit was designed, by reviewers who were given only the
requirements and the plan and who worked concrete cases through it. A second reading of the plan and the
specification added cases 11 to 15. Cases 16 to 25 come from the review of the revised plan after the first
circuit, and cases 26 to 38 from the review of the verification plan, made once the model, the trim search and the
drawn array stood and the whole-modulator rows were still open. Cases 39 to 43 come from a review of the circuits,
benches and records of netlist 655ccdd044e7, with short block runs of the reviewer's own. Each case below failed on the plan as first written, or is a hazard the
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
     - startup row at every corner; ``make overload`` (runs/overload.txt, netlist 2cea16ba6e14, DAC array
       extracted): the maximum stable input from the model (+0.94, +0.92 and +0.96 FS at tt, ss_cold and ff_hot);
       on transistors, powered up at +0.9 FS the override holds code 13 from sample 15 at ff_hot and sample 10 at
       ss_cold to the run's end (sample 29), vop - von unwinding 16.5 and 12.7 mV a sample; after a step from +1.2
       to +0.9 FS it holds from sample 12 and 11 to the end (sample 45); at tt and +0.92 FS it sets 5 samples
       before the window. Recovery stays open (signoff/pending, overload_recovery).
   * - 2
     - The loop coefficient scales with the unit current. With a plain 4-bit current code it reaches 2.4 at the
       fast corner, where the loop oscillates, and at the low end the trim step grows to 1.2% FS.
     - serious
     - iu0..iu3 are a two's complement fine adjustment, Iu = 250 nA (32 + u)/32 for u from -8 to +7.
     - ``make overload`` (runs/overload.txt, netlist 2cea16ba6e14, DAC array extracted): transfer at zero input
       and ff_hot with u = -8 and +7 reads 6.5004 and 6.5002 (corrected means of 8 samples), one toggle at most
       and no late change, at unit currents of 189.85 and 306.26 nA; the model at ff_hot gives a loop
       coefficient of 0.549 and 0.885 there (0.729 at u = 0) and an SNDR of 58.96 and
       60.86 dB (model_ff_hot in the same record)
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
     - offset_trimmed at every corner (make verify, runs/verify.txt: -0.100, +0.067 and -0.040% FS against a
       known bench offset); ``make mismatch`` (runs/mismatch_trimmed.txt, netlist 2cea16ba6e14, DAC array
       extracted): five fixed-seed mismatch samples through the whole modulator at tt, each trimmed with the code
       that the model's search finds for its own untrimmed offset, read -0.039 to +0.080% FS, all within
       0.5% FS
   * - 5
     - A 2.5 um2 DAC unit in moderate inversion mismatches by 2.1 to 3.0% at ss_cold, above the 2% row.
     - serious
     - Each unit source is at least 10 um2 with W/L of about 1/4.
     - dac_unit_sigma, 30 samples at every corner
   * - 6
     - With the ring frequency proportional to ictl the loop coefficient is f_balanced/(It (R + 2/gm)), and the
       first resistor value gave 0.59 at tt and 0.40 at the slow end.
     - moderate
     - It (R + 2/gm) of about 0.25 V with the ring balanced near 640 kHz. The gm output mirror is 1.6:1, which
       balances the ring at 641, 686 and 585 kHz (tt, ss_cold, ff_hot).
     - gm_ring block bench at every corner (loop coefficient 0.78, 0.88, 0.67); the model's fit; transfer rows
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
       Measured, the case is worse than estimated: see doc/verification.rst (Whole-modulator runs) on the transient stops and their CPU time.
     - doc/verification.rst; transient_solver in signoff/pending
   * - 10
     - At 7 Ohm/sq an 8 MOhm rsil resistor needs over a million squares, and the 180 kOhm degeneration about
       26,000.
     - moderate
     - rhigh for the CMFB sense resistors and rppd for the degeneration; rsil stays the choice for low values.
     - README (resistor deviation)
   * - 11
     - The trim bench on corner models has almost no offset to trim, so a reversed or dead trim passes it.
     - serious
     - The trim bench adds a known offset current at the input (+37 nA at tt, -33 nA at ss_cold, +29 nA at
       ff_hot, within 40 nA so the circuit keeps trim range) to both the code calculation and the whole-modulator run.
     - offset_trimmed at every corner
   * - 12
     - A search that starts at every reset would mistrim a part that is reset with its mixer connected.
     - serious
     - The search logic is given a start input and keeps its code through a modulator reset.
     - sar bench (a reset in mid-search and a start while busy) and the Icarus reset test
   * - 13
     - The trimmed-offset budget sums to 0.53%, not 0.47%, and two counts of state in a 128-code sum can leave
       the search one code off where only s and s+1 are compared.
     - serious
     - The rounding step is to compare s-1, s and s+1 over longer sums, with the budget corrected.
     - sar bench (rtl/trim_sar.sv around the model, offsets over the whole trim range)
   * - 14
     - A start-up bench that compares the loop with its own final state passes a loop stuck at a rail.
     - serious
     - settle_us counts from power-up until the input and output common modes are within 10 mV of vcmi and
       vcmo and the 8-sample mean code is within 0.5 of 6.5, and the bench fails if that is never reached.
     - startup row at every corner, and its unit tests
   * - 15
     - No row holds circuit noise, so the SNDR row of the model can pass a part that noise limits below 48 dB.
     - serious
     - The model takes the input-referred noise estimated by .noise at each corner.
     - model bench (noise deck at every corner, and its thermal-noise check on rppd and rhigh)
   * - 16
     - CPU. At the only option set that gives valid whole-modulator runs, first-order gear with reltol = 1e-4, a
       run costs about 93 CPU seconds for each simulated microsecond, so the five 128-cycle linearity runs alone
       need about ten CPU hours against a CI budget of 60 minutes on 8 cores.
     - serious
     - The budget is written bench by bench in doc/verification.rst. Transfer, trim and model runs take a short window
       corrected for the integrator's charge. The linearity row stays open with a 'tool:' reason, and
       ``make verify`` runs the same benches to completion outside CI.
     - doc/verification.rst (CPU budget of CI); ``make verify``
   * - 17
     - A pending bench still runs, so a whole-modulator run that neither finishes nor stops can hold CI for
       hours.
     - serious
     - Each whole-modulator bench has a ``minutes`` limit equal to its share of the CI budget.
     - signoff/madder.toml; CI wall time in doc/verification.rst
   * - 18
     - A charge-corrected mean is exact for a loop that is saturated, overloaded or still settling, because
       the same marks drive the DAC, so it would pass those faults.
     - serious
     - The transfer measurement prints the plain mean, the correction and the corrected mean, and fails when
       the correction exceeds 2 codes, when the override is set in the window or in the 8 samples before it,
       or when the 8-sample mean before the window lies more than 0.5 code from the window's mean. Vod is read
       at the launch edges that bound the window. The charge that the window left behind takes the shares of a
       sample's charge that show in its own step of vop - von and in the next, fitted over the run's own steps
       (codes.lagged_correction), and a run whose steps do not fit or whose codes vary too little is refused.
     - unit tests in tests/test_transfer.py and tests/test_codes.py (balance codes above and below the window's
       mean at four pairs of shares, one code of correction, the codes that bound the window taken in the right
       order, a 10-code step, override in and before the window, correction over 2 codes, a refused fit)
   * - 19
     - The search takes the circuit's offset from a DC bench, near zero on corner models, so the trimmed run
       would read the bench's known offset itself.
     - serious
     - The search must see the circuit's offset plus the bench offset, and untrimmed_pct prints the circuit's
       own.
     - trim bench, and tests/test_trim.py (the code cancels the bench offset within one step)
   * - 20
     - The OTA offset drives Vos/200 kOhm from inp to inn through the mixer, a differential input of
       Vos/100 kOhm, which the input-open search cannot see.
     - serious
     - OTA offset sigma at most 0.25 mV and DC gain at least 52 dB at ff_hot, in the corrected budget.
     - ota_dc over mismatch (``make mismatch``, doc/mismatch.rst)
   * - 21
     - A halving check at 0.005 code passes a corrected mean almost by construction.
     - moderate
     - The halving check also requires the first 20 codes after reset release to agree.
     - superseded by the step check of case 32
   * - 22
     - The whole-modulator mismatch run was made conditional on the budget.
     - moderate
     - An unconditional make target, results recorded, failures too.
     - not built yet (the OTA and untrimmed offsets run in ``make mismatch``, the 5 whole-modulator samples do
       not)
   * - 23
     - A finished run can be wrong. With second-order gear the accepted solution flips flip-flop states in
       mid-period at phase tap edges, and the override rises with its set input low.
     - serious
     - Every whole-modulator measurement counts marks and override changes more than 5 ns after a launch edge
       and fails the run on any. Recipes are judged with this check on.
     - unit tests in tests/test_transfer.py (a mark changing 100 ns after its edge fails, 2 ns passes); every
       whole-modulator bench
   * - 24
     - Start-up from a wound integrator. Reset holds every mark high, so the integrator sits at its rail through
       reset with the ring stopped. After release it slews back for several microseconds before the ring runs,
       and both common-mode loops are driven to their limits meanwhile (the virtual grounds 246 mV apart 5.5 us
       after release at +0.4 FS).
     - serious
     - While rst_n is low, switches short the virtual grounds to each other and the integrator outputs to each
       other. Each common mode stays with its own servo, and the loop starts from its middle code at release.
     - startup row at every corner (``make verify`` outside CI)
   * - 25
     - Common modes after power-up. The DAC sources come up before the sink gate, the input servo can move the
       sink current only 23% either side of balance, the resistive common-mode sense lags the outputs by several
       microseconds, and the output loop's static error is -13.7 mV at ff_hot, so both common modes were still 12
       to 96 mV off 13 us after power-up.
     - serious
     - The input servo dumps every input finger and degenerates its pair with a resistor between split tails. The
       output sense is buffered by followers and averages through 3 MOhm, and the error pair's tail copy is
       cascoded.
     - cm_startup block bench at every corner; startup row (``make verify`` outside CI)
   * - 26
     - The model meets its SNDR row at every corner, but the model command also ran a whole-modulator run at
       +0.4 FS, which stops on its CI budget, and a command that exits non-zero voids every figure it printed.
     - serious
     - The model bench runs the block benches and the model alone. A separate agreement bench compares the model
       with one whole-modulator run.
     - sndr and sndr_stretch in CI; the planted fault gm_degeneration_short, caught by sndr
   * - 27
     - Looser option sets are a lottery. First-order gear with reltol 1e-3 finished at tt in less than half the
       time of reltol 1e-4 but stopped on a NaN at ss_cold and ff_hot, and other loosened sets stopped at tt.
     - serious
     - The configuration keeps reltol 1e-4. Whole-modulator figures come from runs to completion outside CI, and
       a failed run is recorded, never rerun with a looser set.
     - ``make verify`` (runs/verify.txt)
   * - 28
     - CI spent most of its time on more than 20 whole-modulator runs that cannot finish (4 to 5 CPU-minutes each),
       and the CMFB fault spent about 20 minutes in one transient operating point, so CI failed on a busy machine.
     - serious
     - Stopped runs cost about one CPU-minute (300 time points). The loops deck resets before each ac analysis and
       goes straight to source stepping. CI's wall and CPU time are recorded.
     - doc/verification.rst (CPU budget of CI); doc/failures.rst (loops operating point)
   * - 29
     - The transistor figures were of older circuits, and linearity, the trimmed offset, the agreement and
       transfer at ss_cold had no figure at all.
     - serious
     - ``make verify`` and ``make linearity`` on the present circuit, and a figure counts only from a finished
       run of the present circuit.
     - runs/verify.txt, runs/linearity.txt, README results table
   * - 30
     - A transfer run settled for 24 samples although the loop locks within about 4 after the integrator reset.
     - moderate
     - Reset, 10 samples of lock and settling guard, and a window of at least 8 samples.
     - the short-window comparison of the step check (8 against 32 samples of one run)
   * - 31
     - ``make verify`` and ``make linearity`` together are over 40 CPU-hours, and the +0.4 FS linearity level
       alone takes longer than six hours.
     - serious
     - Linearity gets a target of its own, ``make linearity``, whose levels run in segments of 8 samples, each
       continued from a committed checkpoint of its node voltages with the netlist hash, so that a level can
       span several invocations. ``make verify`` takes the short window for the agreement too, and runs the reltol/10 case
       on a short deck.
     - CPU and wall time of each run in runs/verify.txt and of each segment in runs/linearity.txt; the
       continuation check in runs/linearity.txt; all five levels run to completion in 18 segments each, inl_pct
       0.0009% FS (make linearity, netlist 2cea16ba6e14, schematic with the DAC array extracted)
   * - 32
     - The halving check cannot fail, because charge balance pins the corrected mean to within about 0.004 code
       between two valid runs.
     - serious
     - The step check compares what a time step can move: late changes (none), toggles_max (equal), the supply
       current (within 1%) and the window's mean vop - von (within 3 mV), between the configuration's run and
       runs with reltol divided by 10 and with the maximum step halved. The corrected means are printed for the
       record.
     - ``make verify`` step check, and tests/test_verify.py
   * - 33
     - A mend reruns one bench at one corner while the other figures stay from the unmended circuit.
     - serious
     - Each record carries hashes of the model header and of the netlist that its run read. The README takes a
       figure only while the netlist hash matches the present circuit.
     - runs/verify.txt and the README results table
   * - 34
     - Two 'tool:' reasons were untrue. The supply-current run fits CI, and the stopped runs were said to stop
       inside reset when they stopped after release.
     - serious
     - The transfer run at tt and zero input finishes in CI, so supply_current is judged there. Each reason says
       where its CI run stops.
     - supply_current in CI; signoff/pending
   * - 35
     - With 8 settling samples the override check falls on the first sample after release, in which the override
       is still set about one time in four, so every run at that corner is refused.
     - serious
     - 10 settling samples.
     - transfer and trim runs at every corner
   * - 36
     - The correction divided by the nominal unit current. With the unit current 2.5% off and a correction of 1.3
       codes the error is 0.0325 code, the whole trimmed-offset limit.
     - moderate
     - The correction's shares are fitted in the same units as the window's step of vop - von, so the unit
       current and Cint cancel out of it. The run's own unit current (a replica cell on the DAC's bias) and Cint
       (a replica capacitor) are still read, and a replica far from its code refuses the run. The trim bench
       refuses a correction above 0.5 code.
     - tests/test_transfer.py (replica currents 5% either side of nominal and a Cint of half size give the
       balance code exactly, a tighter limit); offset_trimmed
   * - 37
     - The error budget still counted a 256-sample measurement (0.12%), which the build no longer makes.
     - minor
     - The corrected window's residue. The 8-, 12- and 32-sample corrected means of one run agree within 0.0002
       code (make verify); the budget keeps 0.005 code (0.08%) for it and sums to 0.45%.
     - datasheet error budget
   * - 38
     - CI's CPU time grows with the agreement bench and the SNDR fault, which repeat the model's block runs.
     - minor
     - The agreement bench runs its whole-modulator run first and stops when that run stops. CI's CPU time is
       recorded and kept within what a 2-core machine finishes in 120 minutes.
     - doc/verification.rst (CPU budget of CI)
   * - 39
     - Block benches on stand-ins hide a headroom fault. ota_dc holds vbn, vbnc, vbp and vbpc on ideal sources,
       and the block benches hold the inputs at 0.35 V and the outputs at 0.6 V, where the bias block makes
       7/24 and 12/24 of vdd. On the bias block's own outputs at ff, 85 C and 1.08 V the OTA's NMOS cascodes are
       37.8 mV into triode at the -0.4 FS swing and the output common mode is 5.5 mV off.
     - serious
     - Every block bench takes the bias block and the modulator's own references, each block loaded by its
       neighbours; the crossings are run again on those benches, and the transfer at +-0.4 FS is run to completion
       at ff, 85 C and 1.08 V. The circuit mend (vbnc from a replica of the folding stack) goes into the next
       circuit revision.
     - Open: not run yet. signoff/pending (crossings) lists it.
   * - 40
     - The trimmed-offset budget added bounded terms to the OTA offset at one sigma. At 3 sigma the OTA term is
       0.20% FS, and the sum of the bounds exceeds 0.5% FS.
     - serious
     - The budget restated with systematic terms added and random terms at 3 sigma, the bench's window residue
       apart, and the distribution shown by the model's own search over drawn dies.
     - ``make offset_spread`` (runs/offset_spread.txt, model): 200 of 200 dies within 0.5% FS at each corner, the
       worst +0.263% FS at ss_cold (netlist 2cea16ba6e14); the sum of the bounds, 0.545% FS, stays open in signoff/pending
       (offset_budget) with its mend in doc/failures.rst.
   * - 41
     - The model integrates each sample's charge at once, while every transistor run puts about 0.35 of it in the
       next sample, so the model's SNDR rows are optimistic.
     - serious
     - A block bench of the integrator with its real neighbours finds the cause and the response; the model takes
       that response, and its own balance fit matches the transistor runs' shares within 0.05.
     - integrator_step (schematic, doc/verification.rst, Integrator lag): the right-half-plane zero at gm/Cint
       (1.02 to 1.16 MHz) and a pole near 3 MHz give shares of 0.47 to 0.57 and 0.34 to 0.36. The model does not
       take the response yet, and the SNDR rows have not been run again.
   * - 42
     - The transfer row had eight of its nine points: the ss_cold -0.4 FS run stopped on a NaN twice.
     - serious
     - make verify continues a stopped transfer run from a checkpoint at the quietest instant of its last whole
       clock interval, at most three times, and records where.
     - runs/verify.txt (netlist 2cea16ba6e14, DAC array extracted): all nine transfer runs finished; the ss_cold
       zero-input run went on once from 0.5804 us after a stop at 1.0479 us, corrected mean 6.5004, an error of
       0.007% FS, one toggle at most, no late change, 2,728 CPU-s.
   * - 43
     - The README had grown to 377 lines, most of them a log of runs.
     - minor
     - The README keeps what the IP is, its diagram, the results table, ports and use; the run narrative moves
       to doc/verification.rst.
     - README (170 lines); doc/verification.rst
   * - 44
     - Power-up launched several ring wavefronts. Every stage rested alike without starving current, and phases
       toggled twice in a sample at every corner.
     - serious
     - Reset presets alternate stage levels, so one wavefront leaves stage 0.
     - startup_single_toggle
