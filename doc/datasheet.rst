Datasheet
=========

The converter turns the two backplate voltages of a dual-backplate MEMS
microphone into an 8-bit code at the clock rate. Each backplate drives a source
follower that supplies a 21-stage ring oscillator, so the ring frequency follows
the backplate voltage. The code is the difference of the two rings' phase
advance over one clock, in units of one forty-second of a clock period. It
carries first-order shaped quantisation noise, and a decimation filter after
the converter gives the audio samples.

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
CODE[7:0]      digital   two's complement code, -84 to 83 LSB
VALID          digital   high while CODE is valid
PH_P, PH_N     digital   tap 0 of each ring at VDDD levels, for the feature extractor
============== ========= ================================================================

Operating modes
---------------

========================= ==================== ====================
item                      HR                   LP
========================= ==================== ====================
clock                     5.12 MHz             1.28 MHz
signal band               20 kHz               10 kHz
LSB (clock / 42)          122 kHz              30.5 kHz
ring rest frequency       about 25 MHz         about 3.4 MHz (2.3 MHz
                                               just after SETTLE falls)
code window               rings within 2 clock periods of each other
========================= ==================== ====================

The code is (D_P - D_N) mod 168, read as -84 to 83, where D is each ring's
phase advance over one clock in forty-seconds of a ring period. For example, in
LP a ring that runs 61 kHz faster than the other adds 2 LSB to the code.

Timing
------

SETTLE is internal. It is high during reset, then for 16 clocks after reset
release, and again for 16 clocks of the new mode after every change of MODE.
VALID rises 4 clocks after SETTLE falls. A change of MODE takes effect three
clocks after MODE changes, when VALID falls. The clock must keep its old rate
until VALID has fallen, because the two codes before that are still marked
valid and would otherwise straddle the change of rate. The code registered on
clock k reflects the phases sampled on clocks k-2 and k-3.

The microphone's capacitance blocks DC, so a DC test input must be applied
after SETTLE falls. Sound present when SETTLE falls stays in the code as an
offset of up to the signal's peak, which the 168-state window holds.

Tuning curve
------------

.. image:: plots/tuning_typ.png

One channel (follower, rsil and ring, with 20 fF a tap for the shifter inputs
and wire) at the typical corner, from the schematic, by vcoadc/tuning.py. In
HR the tuning gain is 81.7 MHz/V at the gate between 0.80 and 0.90 V (21.2 to
29.4 MHz, 31 to 49 uA), and it runs from 78 to 84 MHz/V over 0.75 to 0.95 V. In
LP the curve is exponential, from 1.46 MHz at 0.44 V to 4.80 MHz at 0.55 V.

Performance
-----------

The measured figures, each with the bench and corner that made it, are in the
Results section of the README. The benches of the whole converter and the
noise bench simulate the extracted layout of the core with every other block
as its schematic; the block benches are schematic only. The known shortfalls
are the HR noise at 1 kHz (299 nV/rtHz at typ against 60, noise bench), the
pseudo-resistor's drop in HR at the slow corner (+170 mV against 50, follower
bench), and the level shifters' VDDD current (10.8 uA in LP at typ, power
bench). The LP analog supply power is 6.07 uW at typ with the gates settled,
against the stretch goal of 6 uW, and 3.93 uW with the gates at the bias
level. Just after SETTLE falls the LP rings run at 2.28, 2.23 and 1.99 MHz at
typ, slow and fast (rest bench), and they speed up as the gates drift by the
pseudo-resistor's drop, over milliseconds at typ and seconds at slow, to 3.42,
3.69 and 2.55 MHz. At the slow corner the settled LP ring draws 4.4 uA a
channel (bias bench), against 2.3 uA at typ; the LP power is simulated at
typ only. With cold slow transistors, 1.32 V and the
resistors at their low corner, the rings run at 0.75 MHz just after SETTLE
falls (crossing runs, Crossing runs document).
