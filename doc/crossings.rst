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
figure comes from the schematic, and the powerup row from the extracted core
with 10 mismatch samples at each crossing. All runs are those of `make
crossings` on the cells with the ring hold on tap 0, the LP drain cascode,
the set-current gate hold (0.3/240 um HR hold, 0.15/100 um LP hold) and the
LP replica on MOS stacks, before the sign-off run of the same revision.

============================= =========== =========== =========== =========== ==========
figure (bench)                ss -40 C    ss -40 C    ff 85 C     ff 85 C     row
                              1.32 V      1.32 V      1.08 V      1.08 V
                              wcs         bcs         bcs         wcs
============================= =========== =========== =========== =========== ==========
LP rest, each ring (rest)     2.38 MHz    2.45 MHz    2.62 MHz    2.55 MHz    met
LP rest after SETTLE (rest)   2.40 MHz    2.47 MHz    2.09 MHz    2.03 MHz    met
LP rest, core (core_rest)     2.40 MHz    2.47 MHz    2.09 MHz    2.03 MHz    met
LP rest, one channel (bias)   2.04 MHz    2.05 MHz    2.11 MHz    2.10 MHz    no row
HR noise at 1 kHz (noise)     330 nV/rtHz 330 nV/rtHz 427 nV/rtHz 426 nV/rtHz missed
HR bias tap (bias)            1.065 V     1.069 V     0.682 V     0.672 V     see below
IREF mirror VDS (bias)        0.666 V     0.666 V     0.753 V     0.753 V     met
pseudo-resistor drop, LP      +0.6 mV     +0.6 mV     -23.7 mV    -23.7 mV    met
(follower)
pseudo-resistor drop, HR      +8.6 mV     +8.7 mV     -9.0 mV     -12.6 mV    met
(follower)
HR gate time constant         16.5 ms     16.6 ms     9.74 ms     9.45 ms     no row,
(follower)                                                                    above 8 ms
gate error at SETTLE fall     0.28 mV     0.28 mV     0.27 mV     0.27 mV     met
(settle)
gate error 16 LP clocks after 0.001 mV    0.001 mV    0.003 mV    0.003 mV    no row
HR to LP (settle)
shifter skew, HR (shifter)    +0.44 ns    +0.43 ns    -0.25 ns    -0.31 ns    met
shifter follows LP tap        1           1           1           1           met
(shifter)
edges in each ring after      1           1           1           1           met
power-up, 10 samples
(powerup)
============================= =========== =========== =========== =========== ==========

The HR tap's ceiling of 0.93 V holds at 1.08 V, where it is VDDA less the IREF
mirror's compliance. At 1.32 V the ladder from VDDA puts the tap at 1.07 V,
and the mirror still has 0.67 V of headroom, so the tap is not limited there.

The LP level holds no resistor, so the passive corners move the released
rings by 3% at ss and 3% at ff. With an earlier rppd shunt at its
low-resistance corner and cold slow transistors, the released rings ran at
0.75 MHz, which is now a case of this table. The gate hold's current is set
from IREF, so the drop rows that missed at ss with the diode-connected pair
(+176 mV in HR) are met at every crossing, and the HR gate's time constant
stays above 8 ms here. It falls to 7.4 ms only at the fast corner with
1.32 V. The noise row is out of reach in this architecture (see Design
notes).
