Design failures
===============

Each entry is a failure met while the blocks were designed, with its cause and the fix that is now in the
circuit or bench. Figures come from schematic simulations at the corner named.

Bias mirrors copied 6% high
---------------------------
The first NMOS mirrors of the bias block (L = 32 um) had no cascodes. The reference finger sits at 0.33 V
of VDS while the mirror outputs sit between 0.5 and 1 V, so every copy was about 1.06 times the reference and
the DAC unit current came out 5% high. Every reference mirror is now cascoded from vncc, which holds the mirror
outputs at the reference's own VDS, and the copy error is 0.4% or less at tt, ss_cold and ff_hot (bias_dc).

A cascode bias with a zero-current state
----------------------------------------
A cascode gate taken from a branch that itself runs through cascoded mirrors can rest at zero current, since
each branch then waits for the other. vncc is taken from an uncascoded root branch of about 130 nA.

Slow bias start-up
------------------
With 32 um long reference fingers there was about 1250 um2 of gate on iref, and the DAC unit current needed
6.8 us to come within 1% after the supply ramp. The fingers are now 0.75/24 um, which brings this to 4.1 us at
all three corners, at the cost of a DAC unit sigma of 0.98% instead of 0.89% at ss_cold (dacunit).

Sink leakage in the unit-current bench
--------------------------------------
The dacunit bench first turned the sinks off by tying vsink to vss. At ff_hot each sink half still leaks about
4 nA, which read as a unit of 242.6 nA. The bench now takes the unit current as the change in the inn current
between cell 0 steered into inn and into inp, which cancels the leakage.

Digital readout simulation time
-------------------------------
The readout alone, driven by 13 synthetic phases at 512 kHz, took 706 s of CPU for 40 us of transient with a
1 ns maximum step and reltol = 1e-4 (readout_dig at tt). The run time is set by the number of time points times
about 1,100 PSP transistors of the standard cells. The phase and hold registers use sg13g2_dfrbpq_1 (32
transistors against 34 for sg13g2_dfrbp_1), and the whole-modulator decks set the maximum step that a
halving check supports.

OTA outputs latched near 0.1 V
------------------------------
A single 12 um finger in the folding sinks against a 4 um finger in their replica gave 14% more current than
the ratio meant. The share left to the common-mode feedback went to zero and the outputs latched low. The sinks
now use the replica's own finger width, and the fixed share is sized below the need, so the CMFB share can
never go negative (ota_dc at tt, ss_cold and ff_hot).

OTA offset of 0.55 mV
---------------------
In the first cut the folding sinks and the CMFB control sinks had too much gm beside the input pair, and the
input offset sigma was 0.55 mV against the 0.5 mV budget. Long stacked sinks, a separate small control share and
stacked top sources bring it to about 0.39 mV (30 mismatch samples of ota_dc at each corner, run outside CI).

Input common-mode margin with the input open
--------------------------------------------
With the input open and the first loop-gain bench, the input common-mode servo had 21 to 40 degrees of margin.
Above the OTA's common-mode crossover the input node loses most of Cint, so the servo's loop gain rises again
where the pole of the sink gates has already turned its phase. Two 1 pF capacitors from inp and inn to vsink
pass the input common mode straight to the sinks at those frequencies. The present loops bench holds the
integrator with a leak instead of the first bench's behavioural hold, and there the servo has at least 107
degrees with or without these capacitors, so their need is not shown by the present bench. They are kept.

A loop-gain bench with a behavioural hold
-----------------------------------------
The first loops bench set the integrator's DC point with a behavioural transconductance across the inputs,
which stood in for the modulator's own loop. Sensing only vop - von it closed a positive loop through Cint and
gave a phase reading of 431 degrees. The bench now holds the integrator with a 10 MOhm leak across each Cint
and balances the DAC at code 6.5 by turning on both switches of cell 6, so no behavioural element is left.
The leak also loads the outputs, so the bench's ota_gain_db reads up to 5 dB lower than the gain in ota_dc.

Operating point of the loop-gain bench
--------------------------------------
With the ring loaded on gm, gmin and source stepping failed at tt with the mixer attached. The bench sets
itl1 = 1000 and node sets on the integrator. A 100 MOhm leak in place of 10 MOhm made the operating point fail
again at tt, so the leak stays at 10 MOhm.

The bench holds the ring in its reset state, which only loads ictl here. At ss_cold source stepping then fails in
every operating point of both mixer cases, and ngspice falls back to its transient operating point (the CI run of
revision fca38d9); tt and ff_hot converge by source stepping. The margins at ss_cold lie within 0.1 degree of those
of the previous ring, whose operating point converged by source stepping, except the input common-mode loop with the
input open (114.6 against 116.4 degrees). With the ring free instead, source stepping converged at ss_cold but failed
once in each mixer case at ff_hot, and node sets on the stage outputs did not help either way (block runs of loops,
schematic). The bench keeps the reset state.

ngspice runs a batch deck twice
-------------------------------
In batch mode ngspice runs the analysis of a deck whose .control section calls run, and then runs the deck's
analysis once more after the section ends. The first whole-modulator runs therefore took twice as long. Every
deck with a .control section now ends it with quit.

Whole-modulator transients stopped with "timestep too small"
------------------------------------------------------------
The first whole-modulator runs stopped between 6 and 19 us with "timestep too small". The node that ngspice
named (clk, rst_n, iref, vbuc) changed from run to run and was never the cause. Saving every node up to the stop
showed two mechanisms, both around the ring.

At the corner models the ring is exactly symmetric, and its operating point is the state in which every stage
sits at the same voltage. During reset the starved ring holds that state, and when ictl rose after reset all 13
phase taps crossed their thresholds together. ngspice stopped there for every method tried (gear, trapezoidal,
gear of first order with a looser tolerance) and every maximum step from 0.5 to 32 ns. Reset now holds the stage
outputs at alternate levels (below, Several wavefronts after power-up), so the ring has no balanced state to rest
in while rst_n is low.

In normal operation the transient stopped while one phase tap was switching. The taps' weak inverters were at
the minimum width of 0.15 um (L = 4 um), and the second inverter's output dwelt at mid-rail on the flip-flop's
D input. The weak inverter is now 0.3/8 um (the same strength), and a third inverter gives the flip-flop a
sharp edge. With these changes a 20 us run at tt and +0.4 FS completed with gear, reltol = 1e-4 and an 8 ns
maximum step, where the same run stopped at 7.5 us before.

None of these helped on their own, and they are not in the configuration: rshunt = 1e9, gmin = 1e-10 or
1e-11, itl4 = 100, abstol = 1e-10 with vntol = 1e-5, a 150 fF capacitor on the ring's PMOS bias, ideal
resistors in place of the kit's rppd and rhigh, the MIM capacitors without their 55 mOhm series resistor,
and removing the clock and reset source resistors. Gear of first order with reltol = 1e-4 always completed,
but took 39 CPU minutes for 34 us of transient, about four times as long as second order. rshunt = 1e12 is
kept in the options as a harmless floor on every node.

Slow common-mode settling after power-up
----------------------------------------
The start-up deck, run with first-order gear at tt, locks the code near 6.5 within about 15 samples of reset
release, but the input common mode rises to about 0.72 V during the first microseconds and is still 16 mV from
vcmi at the end of the 14 us run, and the output common mode is still 28 mV from vcmo (startup at tt and ff_hot,
signoff sim). The input common-mode servo's single slow pole sets this recovery. The startup row stays open
until the servo or the power-up sequence is changed.

Second-order gear flips latch states in mid-period
---------------------------------------------------
A finished run is not a valid one. On a deck of the ring and the readout alone (ideal 1.2 uA into ictl, 5 us,
second-order gear, 8 ns maximum step), the accepted solution moved sample and hold flip-flops to the other state
in the middle of a clock period: 5 marks changed 59 to 396 ns after a clock edge with reltol = 1e-4, and 8 with
reltol = 1e-3. In one case q7 fell from 1.2 V to 5 mV within a single 3 ns time step while the clock stood still,
and h7 followed 5 ns later. Every whole-modulator measurement now counts marks and override changes more than
5 ns after a launch edge and refuses the run on any. First-order gear with reltol = 1e-3 gave none in the same
5 us, and the configuration uses first-order gear with reltol = 1e-4.

The run statistics show why these runs are slow. With second-order gear and reltol = 1e-4 the deck took 3,531
accepted and 1,356 rejected time points for 5 us, at 5.6 Newton iterations a point, and 8.3 CPU minutes
(99 CPU-s per simulated us for 1,500 PSP transistors). The kit's OSDI PSP has no limiting, and its Newton
iterations start from the last solution rather than from a prediction, so every edge costs several iterations.

Three attempts to make whole-modulator runs finish in their CI share
--------------------------------------------------------------------
Each attempt was judged on the transfer deck at tt and +0.4 FS, on the ring-and-readout deck above, or on both,
with the late-change check on.

1. A pulsed flip-flop clock. The flip-flops were clocked by a 0.3 ns low pulse after each falling edge of clk
   (sg13g2_dlygate4sd3_1 and sg13g2_nand2b_1 ahead of the clock buffer), so that a phase tap edge almost never
   met a transparent master latch. The whole deck with second-order gear stopped with "timestep too small" at
   6.7 us (4.1 CPU minutes), where the plain readout stopped at 8.2 us. On the ring-and-readout deck over 40 us
   it stopped at 13.9 us against 17.2 us, and still flipped states in mid-period (8 late changes in 5 us at
   reltol = 1e-3). The readout keeps its plain clock buffer.
2. A charge tolerance that lets truncation-error control see the latch nodes. chgtol = 1e-16 (default 1e-14,
   which is above the whole charge swing of a femtofarad node) with second-order gear and reltol = 1e-3 left
   10 late changes in 5 us, 31% of the time points rejected, and 87 CPU-s per simulated us.
3. A larger iteration limit. itl4 = 40 in place of 10 gave exactly the same 27,221 iterations and 1,356
   rejected points as itl4 = 10, because the rejected points are refused by the truncation-error test, not by
   the iteration limit.

First-order gear with reltol = 1e-4 is the one option set whose runs finish with no late change. On the whole
modulator at tt and zero input it reached 7.3 us in 6,000 accepted time points and 680 CPU-s (93 CPU-s for each
simulated microsecond, signoff sim of transfer with the CI configuration). A transfer run of 24 samples of
settling and a window of 32 (30 us) then needs about 46 CPU minutes, and a linearity run of 128 cycles (77 us)
about two hours. The whole-modulator rows therefore stay open with a 'tool:' reason, and each run in CI stopped
on a budget of 4,000 time points (about 8 CPU minutes) while a make target ran the same benches with the time
that they need. Today CI finishes the transfer run at tt and zero input, stops every other one after 300 time
points, and ``make verify`` runs them all to completion.

Ring balanced near 400 kHz
--------------------------
The transconductor copied its vop-side current 1:1 into ictl, so the balanced ring ran at 403 kHz (tt), 429 kHz
(ss_cold) and 372 kHz (ff_hot) where 640 kHz was planned. The loop coefficient was 0.41 to 0.55, and at ff_hot the
whole gm current took the ring only to 759 kHz, below fs/2, so inputs above about +0.5 FS wound the integrator to
its rails and the model's SNDR fell to 46.9 dB. The output mirror is now 1.6:1 (XP3, four 6.4 um fingers). gm_ring
gives a balanced ring of 641, 686 and 585 kHz, a top frequency of 1.38, 1.47 and 1.23 MHz and a loop coefficient
of 0.78, 0.88 and 0.67 at tt, ss_cold and ff_hot, and the model's SNDR is 60.0 dB or more at every corner.

DAC switches both off when a mark fell
--------------------------------------
The switch gates came from an OR2 (d) and a NOR2 (dn) on the same inputs. The switches are PMOS, so when a mark
fell dn rose one gate delay before d fell, both switches were off for that delay, and the cascode node fell. Each
cell is now driven by a cross-coupled pair (readout_drive: a NOR2 for the inverse mark, a NOR3 for dn and a NOR2
for d), in which neither gate rises before the other has fallen. In the whole readout the falling gate leads by
249 ps on a rising mark and 351 ps on a falling mark at ss_cold (readout_drive bench). Through the new drive, on
the extracted array (dac_drive bench, one cell switched by the whole readout), a cell delivers 0.16 to 0.17 fC of
excess charge at each event, and the net over a rise and a fall is -0.008 fC at tt, -0.023 fC at ss_cold and
-0.004 fC at ff_hot. With about 6.5 rises and 6.5 falls a sample at mid-scale and 793 fC of full-scale charge a
sample, that is 0.013%, 0.038% and 0.007% FS, below the 0.05% FS that would matter at the transfer rows.

Common modes still moving 13 us after power-up
----------------------------------------------
On the present circuit at tt (make long configuration, startup bench, 2,603 CPU-s) the input common mode rose
300 mV above vcmi by 4 us and the output common mode 324 mV above vcmo by 6 us, while the integrator's inputs were
up to 184 mV apart. At 13.9 us the input common mode was still 18 mV below vcmi and the output 25 mV above vcmo,
so the loop never met the settling test within the 14 us run. The input servo and the output common-mode loop
are slow to pull back once both are driven to their limits during power-up. This is not mended yet: the servo
or the power-up sequence must change, and the startup row stays open.

Loops operating point after the gm mirror change
------------------------------------------------
With the 1.6:1 gm mirror the loops bench's operating point failed at tt with the mixer attached (gmin and source
stepping both failed). The ring, which loads the gm there, makes the operating point stiff. A nodeset of ictl
near its balanced value (0.45 V) lets it converge, and all six loops runs then meet their rows.

Integrator at its rail through reset
------------------------------------
Reset holds every mark high, so with nothing else the integrator winds to its rail during reset and the ring
stops. In a transfer run at tt and zero input (signoff sim, CI configuration) vop was at 39 mV and von at 1.198 V
at release, the ring did not move for the first 4 us after release while the integrator slewed back at about
0.2 V/us, and both common-mode loops were driven to their limits meanwhile. The integrator now has reset switches:
while rst_n is low an NMOS shorts inp to inn and a transmission gate shorts vop to von, and at release the loop
starts from its middle code. In the same run at +0.4 FS the codes after release were 6 (the hold flip-flops start
at zero), 9, 9, 11 and then near the expected 9.1.

Each time point was dearer with the ring running through reset, as it did until the ring took rst_n. A
whole-modulator run then cost about 180 CPU-s for each simulated microsecond (the start-up runs at ss_cold and
ff_hot, 41 and 43 CPU minutes for 14 us, with the machine shared), against about 93 CPU-s when the ring stood still
for the first microseconds. A profile of the
same deck at tt showed where the time points go: about 150 for each clock edge (the clock buffer and 32
flip-flops switch in sequence), about 60 for each phase tap edge and about 800 a microsecond between events,
at five Newton iterations a point and 11 ms an iteration.

Common modes after power-up
---------------------------
With the integrator reset in place the codes settle near 6.5 within about 20 samples of release, but the common
modes do not meet the start-up row. In the start-up runs (make long configuration, previous OTA) the output
common mode was still 96 mV above vcmo at 13.5 us at ss_cold, and at ff_hot the input and output common modes
were 12 and 18 mV below vcmi and vcmo at 13 us. The cm_startup block bench holds the integrator in reset and leaves
out the ring and the readout, so it runs in seconds. It shows three causes:

1. The DAC sources come up before the sink gate vsink, so the input common mode overshoots by 250 to 450 mV. The
   servo can move the sink current only about 23% either side of balance, because five of eight input fingers
   feed the vsink diode, so it pulls the input common mode back at about 20 mV/us.
2. The node that senses the output common mode lags it by several microseconds. The two 16 MOhm rhigh resistors
   carry about 0.7 pF of distributed capacitance, so through power-up the common-mode feedback reads the output
   low, releases its pull-down, and the output rises 300 mV above vcmo. Larger sense capacitors make the sense
   faster but store the power-up error and release it over about 16 us.
3. The common-mode feedback's static error at ff_hot is -13.7 mV (ota_dc), more than the 10 mV that the start-up
   row allows.

The servo now has two 0.8125 uA tails a side with a 100 kOhm resistor between their sources, and every input
finger is dumped, so it can move the sink current over its whole tail while the resistor holds its small-signal
gain. Followers on vop, von and vcmo (0.5 uA each) buffer the common-mode sense, which averages through 3 MOhm and
600 fF into a PMOS error pair. The sense no longer loads the outputs, so the OTA gain rose by 8 to 11 dB, and the
error pair's tail copy is cascoded near the reference diode's drain voltage, which had made the static error. The
OTA draws 13.1 uA and the servo 3.3 uA at tt, 3.1 uA more than before. cm_startup now gives input and output
common-mode errors at 10 us of -3.2 and -3.6 mV at tt, +4.8 and -8.5 mV at ss_cold and -6.5 and -6.5 mV at ff_hot,
against 48 mV and more before, with peaks of 250 to 370 mV (input) and 106 to 173 mV (output) in the first
microseconds. The ss_cold output and both ff_hot errors leave little room under the 10 mV of the startup row.
In the start-up runs of the whole modulator (make long configuration, 14 us) the loop now settles in 6.01 us at
tt, 9.42 us at ss_cold and 5.03 us at ff_hot, inside the 10 us of the row.

Loops operating point with the common-mode bypass left out
----------------------------------------------------------
Every ac analysis computes its own operating point, and the loops deck makes seven of them. With the common-mode
sense bypass capacitors left out (the planted fault cmfb_bypass_dropped) the first operating point at ss_cold with
the mixer attached converged by source stepping, but the second, started from the first one's solution, failed
gmin and source stepping. ngspice then spent about 20 minutes in a transient operating point with the ring
oscillating, and on a busy machine the run passed its time-out, so the fault counted as not caught. The deck now
resets the circuit before each ac analysis, so that each operating point starts afresh as the first one does, and
goes straight to source stepping, because gmin stepping never converged in this deck. At ss_cold with the fault
both mixer cases then finish in about 50 CPU-s each (signoff sim, six runs in 306 CPU-s). The clean circuit gives
the same margins as before (tt: 79.3, 85.6 and 88.6 degrees with the input open).

Transconductor sweep under a short degeneration
-----------------------------------------------
The model bench took ictl at 37 levels of vop - von as 37 separate operating points. With the degeneration
resistor a tenth of its length (the planted fault gm_degeneration_short) the point at +0.175 V failed gmin, source
stepping and the transient operating point at tt, and the model bench stopped there. The levels are now one DC
sweep, which starts each point from the last. It converged at every point in 2.4 CPU-s under the fault, and on the
present circuit it gives the same ictl to within 1e-4.

Charge on the input nodes at the edges of a short window
--------------------------------------------------------
The charge correction assumes that, at each launch edge, all the charge delivered so far sits on Cint, so that
vop - von tells it. It does not. The OTA's open-loop gain at the loop's own frequencies is only some tens, and
the virtual grounds move by up to +-9 mV differentially (startup run at tt, make verify), so part of each
sample's charge is still on the input nodes when the next edge comes. A least-squares fit of the per-sample steps
of vop - von in the +0.4 FS transfer runs (make verify, tt and ff_hot) gives 52% and 49% of a sample's charge in
its own step and 35% and 37% in the next one, with an rms residual of 0.002 code. Over 8 samples this leaves an
error of about a third of a code times the difference between the code before the window and the window's last
code, divided by 8: up to 0.06 code. Moving the window of the tt run by one or two samples moved the corrected
mean between 9.037 and 9.161, while the fit's balance point, the code at which vop - von would stand still, is
9.0929 against the 9.0934 that the run's own unit current gives (ff_hot: 9.0761 against 9.0768). The modulator
itself is exact to 0.001 code there. The 8-sample corrected mean was therefore good to about 0.06 code (0.9% FS),
enough for the transfer row's 2% but not for the trimmed offset's 0.5% or a 1% agreement.

Fix: the correction now takes the lag into account (scripts/codes.py, lagged_correction). The same fit, made over
every sample of the run from the third after release, gives the two shares; the window's change of vop - von,
less the later share times the difference between the window's last code and the code before it, divided by the
sum of the shares, is the charge that the window left behind. The unit current and Cint cancel out of it, because
the shares are fitted in the same units. On the runs of make verify the corrected mean of the configuration's run
at tt and +0.4 FS is 9.0932 over 8 samples, 9.0930 over 12 and 9.0930 over 32, where the plain correction gave
9.0374, 9.0727 and 9.0820. The shares come out as 0.52 and 0.35 at tt, 0.55 and 0.34 at ss_cold and 0.49 and 0.37
at ff_hot in every run, with rms residuals of 0.0006 to 0.0018 code. A run whose codes vary too little to fit the
shares (a pure 6-7 alternation from the first sample) is refused rather than corrected with a guess; every run of
make verify had enough variation while the loop settled after release (condition numbers of 33 to 220).

The cause was later measured with the integrator_step block bench (doc/verification.rst, Integrator lag), and it is
not the OTA's gain alone. The single-stage integrator has a right-half-plane zero at gm/Cint, 1.02 to 1.16 MHz, and a
pole near 3 MHz where the input and output nodes charge through 1/gm, so vop - von first moves the wrong way at each
edge where the code changes and takes up its new slope about 190 ns later. The bench's shares (0.53 and 0.36 at tt)
agree with the balance fits within 0.03. The shares add up to 0.81 to 0.93, not 1, because the virtual ground of
about 1/gm stands against the mixer's 100 kOhm, so the loop gain is that much below its nominal value. The model
does not take either effect yet.

A NaN stop under first-order gear
---------------------------------
First-order gear with reltol 1e-4 had finished every whole-modulator run tried on the present circuit, but the
transfer run at ss_cold and -0.4 FS in make verify stopped with "Timestep too small; time = 9.92498e-06, timestep
= 1e-20: trouble with node iref" after 3,174 CPU-s, 85 ns before the end of its measurement window. The same run
with a maximum step of 7.9 ns in place of 8 ns, a tighter setting, stopped earlier, at 4.16455 us, on the same node
(1,300 CPU-s). Both are recorded as failed in runs/verify.txt. The other eight transfer runs, the three start-up
runs and the runs of the step check finished. iref is the reference current's pin, which the benches feed from
an ideal 1 uA source beside 1 GOhm, with no capacitance of its own; the reference diode's gate is then the only
thing that holds the node when the solver fails there. The cause is not proven. The next things to try are a
source capacitance on iref in the benches, as a real reference pin has, and a continuation from a checkpoint of
the node voltages, which passed such a stop once on an older circuit (kit and tool notes, First-order gear on the
present circuit). Either changes the runs that every other figure came from, so neither was made here.

Trim bench time-out in CI
-------------------------
In the CI run of revision 6b190f4 the trim bench passed its 75-minute limit (25 minutes with a patience of 3) at
every corner. It was taken for a stall in the extraction's second ring transient. It was slowness: under the
configuration's option set the ring transients cost about 32 CPU-s per simulated microsecond (429 CPU-s for the
13.5 us transient at tt, run alone), the model's block runs repeat at three corners in each of the model, trim and
agreement benches, and the machine was shared with seven make verify runs. The ring frequency is now measured over
one whole period of any of the 13 phases rather than over two periods of p0, which halves each step's window, and
the steps run as three transients side by side. The model bench at tt then took 500 CPU-s and 359 s wall in place
of 841 CPU-s and 594 s. The four ring frequencies agree with the old measurement to 6e-5 (418.39, 669.30, 1046.17
and 1438.06 kHz against 418.38, 669.34, 1046.19 and 1438.05 kHz) and the loop coefficient to 1e-4 (0.77191 against
0.772), yet the SNDR of the 16,384-sample tone moved from 61.3 to 60.2 dB: that is the spread of a single tone run
of the model, not a change of the circuit.

The reltol/10 run of the step check
-----------------------------------
The step check's run with reltol divided by 10 (make verify, tt, +0.4 FS, 12 samples after 10; 15,734 CPU-s)
finished with no late change, one toggle at most and a supply of 37.315 uA against 37.280 uA, but its mean vop -
von over the 12 samples is 21.740 mV against 16.731 mV in the configuration's run, 5.0 mV apart where the check
allows 3 mV. The cause is the code sequence: the smaller step changed which codes the loop chose (plain mean
9.2500 against 9.1667), and the integrator's mean over a short window follows the sequence by more than the 2 mV
that the check's bound took for it. The corrected means agree (9.0926 against 9.0930) and so do the balance codes
(9.0929 in both). No fix is made: the check is not eased, and the step_check item stays open.

A NaN stop in the +0.4 FS linearity level
-----------------------------------------
The +0.4 FS level of make linearity (tt, the configuration's option set) stopped in its sixth segment, which had
started from the checkpoint at 21.0788 us: "timestep too small ... trouble with node iref" at 21.7767 us, 48 ns
after a launch edge. The same segment, tried again from the same checkpoint with a maximum step of 7.9 ns and
then 4 ns (both tighter than the configuration's 8 ns), stopped at the same instant to the printed digit: near a
clock edge the steps are set by the events, not by the ceiling, so all three tries followed one trajectory into
the same NaN (kit and tool notes, First-order gear on the present circuit). The fix is the one those notes give
for such a stop: the configuration's try was kept up to the quietest instant of its last whole clock interval
before the stop (21.4026 us, after launch edge 41), and the level went on from a checkpoint there. The run from
that checkpoint passed 21.7767 us. A continuation moves the trajectory by less than a microvolt on vop - von
(the continuation check in runs/linearity.txt), which is enough to change the Newton iterates at the event, and
changes no option. runs/linearity/level+0.4.segments keeps all four tries of the segment.

NaN stops in the ss_cold overload runs
--------------------------------------
Both make overload runs at ss_cold (the configuration's option set, DAC array extracted) stopped on "timestep too
small ... trouble with node iref", the node of the ss_cold -0.4 FS transfer run's stops in make verify. The power-up
run at +0.9 FS stopped at 4.4925 us, and its rerun with every named node saved stopped at the same instant. It went
on from a checkpoint at the quiet instant of its last whole clock interval, 4.0041 us, passed the first stop, and
stopped again at 11.5776 us. The piece from 4.0041 us, run again with every node saved, stopped at the same
instant, and the second continuation went on from 11.3227 us to the end of the run: the power-up record at ss_cold
(runs/overload.txt) is from three pieces, 15,239 CPU-s with the reruns (5,346 and 3,058 CPU-s of it for the
two continued pieces). The step run (+1.2 to +0.9 FS) stopped at 6.5745 us,
went on from 6.2537 us, and stopped again at 6.3615 us, before the end of its first clock interval, where no
checkpoint could be taken. scripts/overload.py then goes one interval further back on the trajectory before it,
and the run went on from 5.9427 us. That piece stopped again at 15.6189 us. Its rerun with every node saved
stopped there too, and the third continuation went on from 15.0143 us; the machine running it was shut down
before it ended, and the run folders of all its pieces were lost with it, so that record was never finished. The
step at ss_cold now runs in segments whose checkpoints and sampled records are committed (make overload_runs), so a
stopped machine costs one segment; on netlist 2cea16ba6e14 its second segment stopped at every maximum step, went
on from a quiet instant before the stop, and the run finished in six segments (runs/overload/step_ss_cold.segments).

The fix is the one the kit notes give for such a stop, and changes no option: a continuation starts the same
circuit from node voltages that differ from the stopped trajectory by what a continuation changes (runs/linearity.txt,
continuation check), which is enough to change the Newton iterates at the event. make overload does it by itself,
at most three times a run, and runs/overload.txt records where. The stops are all at ss_cold, on iref, the bias
block's input node. Their cause in the models was not found; the circuit is unchanged, since no run that finished
shows a fault.

readout_dig at the crossings met a stop of the same kind with ngspice's implied 1 ns maximum step, at ss_cold_high
(2.028 us, node clk) and at ff_wcs (27.7943 us, node rst_n), both on an edge of the bench's clock or reset source.
It had also passed its wall-time limits of 30 and 60 minutes at ff_hot_low and ss_bcs on a busy machine. The fix
was a tighter setting, not a looser one: a 0.5 ns maximum step at those two crossings, set in the Makefile, and four
hours of wall time for the bench, in the crossings configuration and in signoff/madder.toml. All four
crossings then finished, with code means of 6.5018 to 6.5025 against the 6.5 that the bench sets
(runs/crossings/readout_dig.txt, doc/crossings.rst).

Slow recovery from overload at ff_hot and ss_cold
-------------------------------------------------
make overload at ff_hot (netlist 655ccdd044e7, DAC array extracted; runs/overload.txt now holds the runs of
netlist 2cea16ba6e14, given below) ended both overload runs
with the override set. Powered up at +0.9 FS, a level that the model converts with no double toggle (its maximum
stable input at ff_hot is +0.95 FS), the loop first swung vop - von to -424 mV, then overshot to +586 mV, where the
ring passed fs/2; the override set at sample 12 and held to the end of the run, sample 29. After the step from
+1.2 to +0.9 FS the override held from sample 15 to the end, sample 45, from +921 mV. In both runs the override
behaved as designed (it follows p0's edges two samples later in every sample), no state changed in mid-period, and
vop - von fell by 16.4 mV a sample: the override's code 13 against the input's 12.35 leaves 0.65 code of net
feedback a sample, 24.4 mV a code. The loop therefore recovers, but in a time of the excess winding divided by
(13 - the input's code) codes a sample, which grows without bound as the input nears full scale; at +0.9 FS from
the rail it is tens of samples, and the runs were too short to show where it ends. The power-up at +0.9 FS at
ss_cold, finished after two continuations (above), did the same: vop - von swung to -398 mV, then up to +587 mV,
the override set at sample 11 and held to the end, sample 29, following p0's edges two samples later, and vop - von
fell by 12.7 mV a sample at the end.

Cause: the override can only apply full-scale feedback, so a wound-up integrator unwinds at the gap between full
scale and the input. The power-up case adds an overshoot: released with the integrator shorted, the loop swings
negative with the ring stopped and then overshoots past fs/2 at high inputs. Not mended here, since no circuit may
change while the records of this netlist are made; the next revision can bound the winding (a clamp of vop - von
near the fs/2 point) or hold reset until the common modes have settled. It stays in signoff/pending as
overload_recovery.

The ring's preset in reset (netlist 2cea16ba6e14) left this as it was. Powered up at +0.9 FS the override set at
sample 15 at ff_hot and sample 10 at ss_cold and held to the end, vop - von peaking at 795 and 508 mV and falling
by 16.5 and 12.7 mV a sample; after the step it held from sample 12 at ff_hot and sample 11 at ss_cold to the
end, falling by 16.4 and 12.7 mV a sample; and the transistor check at +0.92 FS at tt met the override 5 samples before its window (make overload,
runs/overload.txt).

Trimmed-offset budget over 0.5% FS at 3 sigma
---------------------------------------------
The budget of the trimmed offset first added bounded terms to the OTA offset at one sigma (0.077% FS for a sigma of
0.25 mV), and took the search residue as half a trim step. Taken at 3 sigma, the measured OTA offset sigma of
0.219 mV gives 0.202% FS. The model's own search over 200 drawn dies a corner (make offset_spread,
runs/offset_spread.txt) also left more than half a step in 15 to 26 dies a corner, at most 4.23 nA (0.130% FS),
because its last comparison resolves one count of a 256-code sum, about 1.95 nA. With every term at its bound the
sum is 0.545% FS against the specification's 0.5% FS (doc/datasheet.md, Trim procedure). Every drawn die still
trims to within 0.28% FS in the model.

Not mended here, since no circuit may change while the records of this netlist are made. The next revision can bring
the OTA offset sigma to 0.2 mV or less with a larger input pair and sink area (0.184% FS at 3 sigma), let the
search's last comparison sum 512 codes to halve the current that one count stands for, or show a smaller drift term
than the 0.15% FS of the budget. It stays in signoff/pending as offset_budget.

Several wavefronts after power-up
---------------------------------
Through the supply ramp the ring had no starving current, because the bias block's reference comes up only after
the ramp, and every stage output rested in the same state. When ictl rose, the stages switched nearly together and
launched several wavefronts, which merged over the next tenths of a microsecond, and a phase between two of them
toggled at several times the ring's frequency. In the power-up runs of make verify on netlist 655ccdd044e7 (DAC array
extracted, reset released at the end of the 1 us ramp, phases read every 5 ns) all 13 phases stood alike until
1.84 us at tt, 1.98 us at ss_cold and 1.82 us at ff_hot, and the ring ran with one wavefront only from 2.07, 2.00 and
2.30 us. Each run read two toggles of a phase in the sample from 1.733 to 2.221 us: p1, p3 and p12 at tt, p1, p3,
p5, p10 and p12 at ss_cold (p10 at 1.978 and 1.987 us), and p4, p6, p8, p10 and p12 at ff_hot. The loop still settled in 6.0, 9.4 and 5.0 us. The override
watches p0 alone and did not flag these samples, the 10% larger load that stage 0 then carried only broke the
balanced state of the DC operating point, and the transfer runs missed the fault because they start from an
operating point with the supply on. The start-up bench saved no phases until then.

Each stage now has a small NMOS to vss and a small PMOS to vdd on its output. While rst_n is low the NMOS holds the
even outputs low and the PMOS the odd ones high, the other device of each stage held off so that every stage sees
the same load. Every stage then agrees with its input except stage 0, so at release exactly one wavefront leaves
stage 0, at whatever time the ring's current comes up, and stage 0 no longer needs its extra load. In the power-up
runs of make verify on netlist 2cea16ba6e14 the ring runs with one wavefront from the end of the ramp on and reads
one toggle at most in every sample at every corner, with reset released at the end of the ramp or 1 us later.

The loop now settles later after power-up: at 8.93, 9.91 and 8.93 us at tt, ss_cold and ff_hot, against 6.01,
9.42 and 5.03 us before, with reset released at the end of the ramp. The first sample after release reads the
preset's 7 marks where the phases that all stood alike gave 13, and the second reads 0 while the ring waits for
its current (its first phase edge comes at 1.91, 2.00 and 1.73 us). The input common mode then swings 253 to
367 mV above vcmi, and the code rings for about ten samples before its 8-sample mean stays near 6.5. Released 1 us
after the ramp, with the ring running at once, the loop settles at 9.45, 9.93 and 6.03 us from power-up. The
start-up row still holds at every corner, with 0.09 us to spare at ss_cold, and signoff/pending keeps that margin
open (startup_margin).

The ring_tune bench drove its flip-flops' clock and reset through standard-cell buffers connected output first, so
its clock and reset pins floated. It showed once the ring took rst_n from the same buffer, since the ring then stayed
in its preset state. The buffers now take the source on A.

Operating point of the whole-modulator offset deck
--------------------------------------------------
Once the ring took rst_n (netlist 2cea16ba6e14), the 26 DC operating points of benches/offset_whole.sp, which run
with rst_n high and the ring free, failed gmin and source stepping at tt and fell back to ngspice's transient
operating point, at 6 to 90 CPU-minutes a point, and the whole-modulator part of make mismatch stopped after 1 to 15
points a sample. The deck now holds the ring's stage outputs at the transfer deck's start levels with .ic cards and
reads each point at time 0 of a 1 ns transient: 19 CPU-s a point at tt on an idle core. The ring has no DC path to
the inputs. Held in the opposite levels, the differential input current with every mark low moved by 0.03 pA
(3.2583144 uA both ways).
