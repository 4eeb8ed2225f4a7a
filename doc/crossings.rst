Crossing runs
=============

Each block's shortest bench was run once, outside CI, where the
specification's ranges cross: slow transistors at -40 C with a 1.32 V supply,
and fast transistors at 85 C with a 1.08 V supply. `make crossings` repeats
the runs (signoff sim with the corner's models and `--at vdd=... --at
vddd=...`). All figures come from the schematic, from the runs of this
version of the cells. The passives stay at their corner's side in these runs.

The bias and settle benches were also run with the passives at the opposite
corner from the transistors, from scratch copies of their decks, before the
settle switch was widened: ss at -40 C and 1.32 V with bcs passives, and ff at
85 C and 1.08 V with wcs passives. The gate error when SETTLE falls was 0.077
and 0.063 mV, the HR tap 1.064 and 0.667 V, and the LP rest of one channel at
the bias level 1.34 and 1.89 MHz (bias bench). The 1.34 MHz misses the LP rest
limit, because the replica's rppd shunt at its low-resistance corner takes more
of IREF while the cold transistors need more supply. No other bench was run
with opposite passives.

=========================== ======================= ======================= ==========
figure (bench)              ss, -40 C, 1.32 V       ff, 85 C, 1.08 V        row
=========================== ======================= ======================= ==========
LP rest, each ring (rest)   3.19 MHz                1.64 MHz                met
LP rest after SETTLE (rest) 0.63 MHz                1.42 MHz                missed
LP rest, core (core_rest)   0.70 MHz                1.64 MHz                missed at
                                                                            ss
HR noise at 1 kHz (noise)   192 nV/rtHz             1866 nV/rtHz            missed
HR bias tap (bias)          1.066 V                 0.682 V                 see below
IREF mirror VDS (bias)      0.693 V                 0.861 V                 met
pseudo-resistor drop, LP    -107.7 mV               -12.8 mV                missed at
(follower)                                                                  ss
pseudo-resistor drop, HR    +175.7 mV               -0.6 mV                 missed at
(follower)                                                                  ss
gate error at SETTLE fall   0.34 mV                 0.33 mV                 met
(settle)
shifter skew, HR (shifter)  +0.44 ns                -0.23 ns                met
shifter follows LP tap      1                       1                       met
(shifter)
=========================== ======================= ======================= ==========

The HR tap's ceiling of 0.93 V holds at 1.08 V, where it is VDDA less the IREF
mirror's compliance. At 1.32 V the ladder from VDDA puts the tap at 1.066 V,
and the mirror still has 0.69 V of headroom, so the tap is not limited there.

The misses are the same as at the corners. The LP level does not allow for the
pseudo-resistor's drop, whose conductance collapses when cold, so the rings
start slow after SETTLE falls and the drop rows miss at ss. The noise row is
out of reach in this architecture (see Design notes). At ff with 1.08 V the LP
rest is 1.64 MHz, 2% above its limit, which is the least margin of any corner
or crossing.
