Crossing runs
=============

Each block's shortest bench was run once, outside CI, where the
specification's ranges cross: slow transistors at -40 C with a 1.32 V supply,
and fast transistors at 85 C with a 1.08 V supply. Each crossing was run twice:
once with the passives (rsil, rppd, capacitors) at their corner's side (wcs
with ss, bcs with ff), and once with the passives at the opposite corner (bcs
with ss, wcs with ff). `make crossings` repeats all of them: the first pair
through signoff sim with the corner's models and `--at vdd=... --at
vddd=...`, the second pair through the corners slow_bcs and fast_wcs that
benches/crossings/ adds to each configuration. The core_rest figure comes from
the extracted layout of the core with schematic bias cells; every other
figure comes from the schematic. All runs are those of `make crossings` on
the cells with the set-current gate hold (0.3/240 um HR hold) and the LP
replica on MOS stacks, before the sign-off run of the same revision.

============================= =========== =========== =========== =========== ==========
figure (bench)                ss -40 C    ss -40 C    ff 85 C     ff 85 C     row
                              1.32 V      1.32 V      1.08 V      1.08 V
                              wcs         bcs         bcs         wcs
============================= =========== =========== =========== =========== ==========
LP rest, each ring (rest)     2.80 MHz    2.89 MHz    3.16 MHz    3.08 MHz    met
LP rest after SETTLE (rest)   2.80 MHz    2.89 MHz    2.61 MHz    2.53 MHz    met
LP rest, core (core_rest)     2.80 MHz    2.89 MHz    2.61 MHz    2.54 MHz    met
LP rest, one channel (bias)   2.40 MHz    2.41 MHz    2.63 MHz    2.61 MHz    met
HR noise at 1 kHz (noise)     329 nV/rtHz 329 nV/rtHz 441 nV/rtHz 440 nV/rtHz missed
HR bias tap (bias)            1.065 V     1.069 V     0.682 V     0.672 V     see below
IREF mirror VDS (bias)        0.666 V     0.666 V     0.753 V     0.753 V     met
pseudo-resistor drop, LP      -0.1 mV     -0.1 mV     -20.6 mV    -20.5 mV    met
(follower)
pseudo-resistor drop, HR      +8.1 mV     +8.3 mV     -14.8 mV    -18.2 mV    met
(follower)
HR gate time constant         16.2 ms     16.3 ms     8.56 ms     8.36 ms     no row,
(follower)                                                                    above 8 ms
gate error at SETTLE fall     0.28 mV     0.28 mV     0.27 mV     0.27 mV     met
(settle)
gate error 16 LP clocks after 0.003 mV    0.003 mV    0.030 mV    0.030 mV    no row
HR to LP (settle)
shifter skew, HR (shifter)    +0.44 ns    +0.43 ns    -0.25 ns    -0.31 ns    met
shifter follows LP tap        1           1           1           1           met
(shifter)
============================= =========== =========== =========== =========== ==========

The HR tap's ceiling of 0.93 V holds at 1.08 V, where it is VDDA less the IREF
mirror's compliance. At 1.32 V the ladder from VDDA puts the tap at 1.07 V,
and the mirror still has 0.67 V of headroom, so the tap is not limited there.

The LP level no longer holds a resistor, so the passive corners move the
released rings by 3% at ss and 3% at ff. With the earlier rppd shunt at its
low-resistance corner and cold slow transistors, the released rings ran at
0.75 MHz, which is now a case of this table. The gate hold's current is set
from IREF, so the drop rows that missed at ss with the diode-connected pair
(+176 mV in HR) are met at every crossing, and the HR gate's time constant
stays above 8 ms here. It falls to 6.5 ms only at the fast corner with
1.32 V. The noise row is out of reach in this architecture (see Design
notes).
