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
