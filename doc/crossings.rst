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
figure comes from the schematic, from the runs of this version of the cells
(LP shunt of 1700 um).

============================= =========== =========== =========== =========== ==========
figure (bench)                ss -40 C    ss -40 C    ff 85 C     ff 85 C     row
                              1.32 V      1.32 V      1.08 V      1.08 V
                              wcs         bcs         bcs         wcs
============================= =========== =========== =========== =========== ==========
LP rest, each ring (rest)     7.81 MHz    3.75 MHz    2.14 MHz    2.33 MHz    met
LP rest after SETTLE (rest)   2.54 MHz    0.75 MHz    1.88 MHz    2.06 MHz    missed at
                                                                              ss bcs
LP rest, core (core_rest)     2.48 MHz    0.75 MHz    1.85 MHz    1.97 MHz    missed at
                                                                              ss bcs
LP rest, one channel (bias)   6.99 MHz    3.37 MHz    1.78 MHz    1.94 MHz    met
HR noise at 1 kHz (noise)     192 nV/rtHz 193 nV/rtHz 1858        1858        missed
                                                      nV/rtHz     nV/rtHz
HR bias tap (bias)            1.066 V     1.070 V     0.682 V     0.673 V     see below
IREF mirror VDS (bias)        0.612 V     0.691 V     0.849 V     0.840 V     met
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
and the mirror still has 0.61 V of headroom, so the tap is not limited there.

The LP level is the replica's rppd shunt carrying most of IREF at ss, so it
follows the rppd's spread. With the shunt at its low-resistance corner and
cold slow transistors, the level just after SETTLE falls runs the rings at
0.75 MHz, under the 1.6 MHz limit; the settled level, which the drop raises by
107 mV, runs them at 3.75 MHz. The drop rows miss at ss as at the slow corner,
because the pseudo-resistor's conductance collapses when cold. The noise row
is out of reach in this architecture (see Design notes). At ss with 1.32 V the
settled LP ring runs at 7.8 MHz, because the LP drop of -96 mV raises the
gate; the LP power there is well above its typical figure.
