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
figure comes from the schematic. The rest and bias rows come from the cells
whose LP replica ends in MOS stacks, and the other rows from the earlier cells
with the 1700 um LP shunt. The core_rest row still dates from the shunt, except at ss bcs.

============================= =========== =========== =========== =========== ==========
figure (bench)                ss -40 C    ss -40 C    ff 85 C     ff 85 C     row
                              1.32 V      1.32 V      1.08 V      1.08 V
                              wcs         bcs         bcs         wcs
============================= =========== =========== =========== =========== ==========
LP rest, each ring (rest)     2.81 MHz    2.89 MHz    3.16 MHz    3.07 MHz    met
LP rest after SETTLE (rest)   2.80 MHz    2.89 MHz    2.61 MHz    2.53 MHz    met
LP rest, core (core_rest)     2.48 MHz    2.89 MHz    1.85 MHz    1.97 MHz    met
LP rest, one channel (bias)   2.40 MHz    2.41 MHz    2.63 MHz    2.61 MHz    met
HR noise at 1 kHz (noise)     192 nV/rtHz 193 nV/rtHz 1858        1858        missed
                                                      nV/rtHz     nV/rtHz
HR bias tap (bias)            1.065 V     1.069 V     0.682 V     0.672 V     see below
IREF mirror VDS (bias)        0.666 V     0.666 V     0.753 V     0.753 V     met
pseudo-resistor drop, LP      -96.2 mV    -107.4 mV   -12.4 mV    -12.0 mV    missed at
(follower)                                                                    ss
pseudo-resistor drop, HR      +175.6 mV   +176.4 mV   -0.6 mV     -0.8 mV     missed at
(follower)                                                                    ss
gate error at SETTLE fall     0.34 mV     0.34 mV     0.33 mV     0.33 mV     met
(settle)
gate error 16 LP clocks after 3.48 mV     4.40 mV     0.03 mV     0.03 mV     no row
HR to LP (settle)
shifter skew, HR (shifter)    +0.44 ns    +0.43 ns    -0.24 ns    -0.32 ns    met
shifter follows LP tap        1           1           1           1           met
(shifter)
============================= =========== =========== =========== =========== ==========

The HR tap's ceiling of 0.93 V holds at 1.08 V, where it is VDDA less the IREF
mirror's compliance. At 1.32 V the ladder from VDDA puts the tap at 1.07 V,
and the mirror still has 0.67 V of headroom, so the tap is not limited there.

The LP level no longer holds a resistor, so the passive corners move the
released rings by 3% at ss and 3% at ff. With the earlier rppd shunt at its
low-resistance corner and cold slow transistors, the released rings ran at
0.75 MHz (see Design notes). The drop rows, from the earlier cells, missed at
ss because the diode-connected pseudo-resistor's conductance collapsed when
cold. The noise row is out of reach in this architecture (see Design notes).
