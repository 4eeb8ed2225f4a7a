Datasheet
=========

The converter turns the two backplate voltages of a dual-backplate MEMS
microphone into a 9-bit code at the clock rate. Each backplate drives a source
follower that supplies a 21-stage ring oscillator, so the ring frequency follows
the backplate voltage. The code is the difference of the two rings' phase
advance over one clock, in units of one forty-second of a ring period. It
carries first-order shaped quantisation noise, and a decimation filter after
the converter gives the audio samples. There is no feedback loop and no
calibration. Linearity comes from the follower, whose rsil degeneration
straightens the tuning curve.

High-resolution mode (HR) is the audio mode, with 66 dB SNDR from 20 Hz to
20 kHz as its aim. Low-power mode (LP) is the listening mode of a voice-wake system. It runs
on a few microwatts, and tap 0 of each ring also feeds a feature extractor.

Pins
----

============== ========= ================================================================
pin            direction description
============== ========= ================================================================
VDDA           supply    analog supply, 1.08 to 1.32 V
VDDD           supply    digital supply, 1.08 to 1.32 V
VSS            supply    ground
INP, INN       analog    backplates of the microphone, DC set by the converter
IREF           analog    0.5 uA reference current sourced from VDDA (PMOS mirror output)
MODE           digital   1 selects high resolution (HR), 0 low power (LP), asynchronous
CLK            digital   5.12 MHz in HR, 1.28 MHz in LP
RST_N          digital   asynchronous reset, active low
CODE[8:0]      digital   two's complement code, -168 to 167 LSB
VALID          digital   high while CODE is valid
PH_P, PH_N     digital   tap 0 of each ring at VDDD levels, for the feature extractor
============== ========= ================================================================

Operating conditions
--------------------

========================== ==================================================
item                       range
========================== ==================================================
VDDA, VDDD                 1.08 to 1.32 V
junction temperature       -40 to 85 C
IREF                       0.5 uA, from a PMOS mirror on VDDA
microphone                 1.5 pF source capacitance a backplate, 0.3 pF of
                           pad capacitance at each input
CLK                        5.12 MHz (HR) or 1.28 MHz (LP), 0.5 ns edges
RST_N at power-up          low until VDDA and VDDD are both within range
========================== ==================================================

The corners simulated are typ (tt, 1.20 V, 27 C), slow (ss, 1.08 V, -40 C,
resistors and capacitors wcs) and fast (ff, 1.32 V, 85 C, bcs).

Operating modes
---------------

========================= ==================== ====================
item                      HR                   LP
========================= ==================== ====================
clock                     5.12 MHz             1.28 MHz
signal band               20 Hz to 20 kHz      20 Hz to 10 kHz
LSB (clock / 42)          122 kHz              30.5 kHz
ring rest frequency (typ) 26 MHz               2.0 MHz settled,
                                               1.9 MHz just after
                                               SETTLE falls
tuning gain at the gate   88 MHz/V             21 MHz/V
microphone to gate gain   0.82                 0.82
analog supply power (typ) 104 uW               4.4 uW
code window               rings within 4 clock periods of each other
========================= ==================== ====================

The HR rest frequency, both tuning gains and the microphone gains come from
the model bench at typ, the settled LP rest frequency and the one just after
SETTLE falls from the rest bench, and the powers from the power bench, all in
the clean-clone CI run of this revision (README, Run times).

The code is (D_P - D_N) mod 336, read as -168 to 167, where D is each ring's
phase advance over one clock in forty-seconds of a ring period. For example, in
LP a ring that runs 61 kHz faster than the other adds 2 LSB to the code. A
positive input at INP against INN makes the code positive. In HR a full-scale
code of 168 LSB needs about 280 mV peak, differential at the microphone, at typ.

Timing
------

SETTLE is internal. It is high during reset, then for 16 clocks after reset
release, and again for 16 clocks of the new mode after every change of MODE.
VALID rises 4 clocks after SETTLE falls. HOLD, also internal, rises with
SETTLE and falls 4 clocks before it. While HOLD is high, tap 0 of each ring is
held low and the rings stand still, so PH_P and PH_N stay low. When HOLD
falls each ring starts with exactly one edge. RST_N must stay low until both
supplies are within range, because a ring that starts on a supply still
rising can run with three edges. A change of MODE takes effect three
clocks after MODE changes, when VALID falls. The clock must keep its old rate
until VALID has fallen, because the two codes before that are still marked
valid and would otherwise straddle the change of rate. The code registered on
clock k reflects the phases sampled on clocks k-2 and k-3.

The microphone's capacitance blocks DC, so a DC test input must be applied
after SETTLE falls. Sound present when SETTLE falls stays in the code as an
offset of up to the signal's peak, which the 336-state window holds.

Performance
-----------

The README's results table gives every row of the specification and of this
design at each corner, with the bench that made each figure. "Extracted core"
means the drawn vco_core after extraction (capacitance only), with every other
block as its schematic (xschem leaf cells with junction areas, hand-SPICE
levels with estimated wire loads). "Model" means the Python model, fed at the
same corner by block runs of the model bench: the tuning curve of ring P on
the extracted core with each tap loaded by its shifter's input devices and
wire, one vco_stage's .noise, and the front end's .noise through the drain
cascodes and the extracted core. The table below is written by `make results`
(vcoadc/results.py) from the clean-clone CI run of this revision, whose run
times are in the README.

.. include:: results.rst

Every row of the specification is met except the HR noise at 1 kHz (288
nV/rtHz at typ against 60) and the HR peak SNDR from 20 Hz to 20 kHz (61.9,
57.3 and 59.5 dB at typ, slow and fast against 66), which are out of reach in
this architecture because the follower's gate tunnelling current and the gate
holds' shot noise both flow into the microphone's 1.5 pF. The LP SNDR from
20 Hz to 10 kHz is met (48.1, 47.8 and 46.0 dB against 44). The level
shifters draw 7.24 uA from VDDD in LP at typ (power bench of the same CI run),
so VDDA and the shifters together take 13.06 uW in LP, above the 10 uW that
the design aims at for the two together. The HR gate's high-pass corner at the
fast corner is 21.4 Hz with the schematic follower (7.4 ms, follower bench)
and 16.0 Hz with the extracted core (model bench), against 20 Hz.

Just after SETTLE falls the LP rings run at 1.91, 2.32 and 2.11 MHz at typ,
slow and fast (rest bench). The gate holds then move the gates by their
drops, over some tens of milliseconds, to 1.97, 2.30 and 2.86 MHz. At the
crossings of the ranges the released rings run at 2.03 to 2.47 MHz (Crossing
runs document). After power-up the LP bias reaches its level before SETTLE first
falls, so the gates are released at the bias level at every corner (Design
notes, LP start-up at the slow corner). With the rings held until HOLD falls,
each of 10 mismatch samples at each corner starts both rings with one edge
after a power-up from the supply ramp (powerup bench).

Model figures
~~~~~~~~~~~~~

Each ring is a PFM encoder driven by its tuning curve, with phase noise
estimated from one stage's .noise. The phase is sampled, quantised to 42
states a period and differenced exactly as the logic does. Channel N carries
the 3-sigma bounds that the mismatch rows hold (3% tuning gain, 6 LSB of rest
offset in HR and 8 LSB in LP), so the model never assumes better matching than
CI checks. The measured 3-sigma gain mismatch is -0.49 to +0.47% (mismatch
bench, typ, taps loaded by the shifter inputs). The tone is 1 kHz, and the HR
sweep stops at the signal's half of the code window less the offset bound
(-6.7 dBFS). The microphone reaches each gate through the first-order
high-pass of the gate node and its hold, which the model takes from its own
front-end run. The band starts at 20 Hz in both modes, on records of 250 ms.
The front end's noise density, referred to the microphone, is integrated
through the same high-pass over the band and added as a power to each
record's noise. The figures come from the model bench in the clean-clone CI
run of this revision (README, Run times).

============================================== ======= ======= =======
figure (model)                                 typ     slow    fast
============================================== ======= ======= =======
HR peak SNDR, 20 Hz to 20 kHz, dB              61.9    57.3    59.5
amplitude at the peak, mV differential         111     86      123
HR peak SNDR with the front end silent, dB     68.4    65.0    69.7
HR front-end noise, 20 Hz to 20 kHz, uVrms     52.2    61.7    87.4
LP SNDR, 25 mVp, 20 Hz to 10 kHz, dB           48.1    47.8    46.0
LP SNDR with the front end silent, dB          60.6    61.7    60.7
LP front-end noise, 20 Hz to 10 kHz, uVrms     67.8    71.0    87.0
HR rest frequency, MHz                         25.8    14.5    39.3
HR high-pass corner at the gate, Hz            2.4     9.7     16.0
LP high-pass corner at the gate, Hz            12.7    19.7    29.8
HR ring phase noise at 1 MHz, dBc/Hz           -118.6  -116.5  -120.0
============================================== ======= ======= =======

The phase noise is an estimate. ngspice has no periodic noise analysis and
its devices are silent in transient, so the ring's noise comes from the
stage's .noise at mid-swing, with flicker weighted by the stage's share of
the period. The front-end noise is the gate node's current noise (the
follower's gate tunnelling current and the hold current that carries it)
flowing into the microphone's capacitance, so it rises steeply towards the
band's low end. In LP each follower's drain sits on a cascode, which removes
the LP gate current and keeps the LP high-pass corner near the band's lower
edge. A single record with the front end's noise sampled reads within about a
dB of these figures (60.5 and 47.2 dB at typ).

Tuning curves
~~~~~~~~~~~~~

.. image:: plots/model_tuning.png

Ring P with each tap loaded by its shifter's input devices and wire, on the
extracted core, against the gate
voltage about its settled level in each mode (model bench, all three
corners). Ring N is held still so the two rings cannot pull each other. In
HR the curve is nearly straight at every corner. In LP the curve is
exponential, as the rings run in weak inversion.

HR SNDR against amplitude
~~~~~~~~~~~~~~~~~~~~~~~~~

.. image:: plots/model_hr_sndr.png

SNDR from 20 Hz to 20 kHz for a 1 kHz tone, against the differential
amplitude at the microphone, with and without the front end's noise (model
bench, all three corners). The sweep stops where the gate would leave the
measured tuning curve, or the code its window.

LP output spectrum
~~~~~~~~~~~~~~~~~~

.. image:: plots/model_lp_spectrum.png

Code spectrum for a 25 mVp differential 1 kHz tone in LP at typ (model bench,
320,000 codes, Blackman-Harris window), with the front end's noise as one
sampled record. The grey lines mark the band from 20 Hz to 10 kHz. The
first-order shaped quantisation noise rises at 20 dB a decade above the band.

Layout
------

.. image:: plots/vco_core_layout.png

The drawn core, vco_core, holds both followers as one common-centroid array,
their rsil resistors, and both rings mirrored about the array's axis. It is
drawn by a Magic Tcl script, passes DRC and LVS, and measures 4,262 um2, with
217.6 fF of wiring after extraction (the drawn core's sign-off in the
clean-clone CI run, README, Run times). A 2/0.5 um hold NMOS sits left of stage 0
in each ring, and the HOLD line joins both on Metal3 at the core's left edge.

The logic (sampling registers, period counters, decode, mode, settle and hold
control) goes through the stock OpenROAD flow on sg13g2_stdcell. The flow
bench of the clean-clone CI run (README, Run times) gives 1,968 cells, 27,691
um2 of cells, no routing violation, and setup and hold slacks of 0.43 and
0.37 ns at the slow library corner and 0.77 and 0.12 ns at the fast one, with
a 5% derate. PH_P and PH_N are timed as 60 MHz
clocks of their own. The taps are asynchronous to CLK and PH, so they are
taken by the sampling register and resolved by its second stage, with a
1.0 ns bound on their paths.
