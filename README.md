# diomicvcoadc

An open-loop, pseudo-differential VCO-ADC on IHP SG13G2 that reads a
dual-backplate MEMS microphone directly. It is the audio ADC of a voice-wake
microcontroller. Each backplate drives an sg13_lv NMOS source follower whose
source, through an rsil resistor, is the supply rail of a 21-stage inverter
ring. The rings' phases are sampled, first-differenced and subtracted into an
8-bit code. In high-resolution mode (HR) the rings run near 25 MHz and the code
is sampled at 5.12 MHz for a 20 kHz band. In low-power mode (LP) they run near
2 MHz on a few microamperes, sampled at 1.28 MHz, and tap 0 of each ring also
feeds a feature extractor. The supply range is 1.08 to 1.32 V and the
temperature range -40 to 85 C.

```
          VDDA                                               VDDD
           |                                                  |
 INP --+-- pseudores --+-- follower(P) --rsil-- ring(P) --21 lvlshift --+-- 25 samplers --+
       |               |                                      toggle --+                 |
   mic |               +-- biasgen (IREF, MODE_A)                                        +--> f2d: decode,
       |               |                                                                 |    mod-168 difference
 INN --+-- pseudores --+-- follower(N) --rsil-- ring(N) --21 lvlshift --+-- 25 samplers --+    -> CODE[7:0], VALID
                                                                      toggle --+
 CLK --> kit buffer --> samplers, logic          ctrl --> MODE_A, SETTLE --> kit buffers
```

The design is described in the Architecture document, its review in Design
review, the failures met while building it in Design notes, and its pins and
modes in the Datasheet, all in doc/.

## Results

Every figure below comes from the schematic (xschem leaf cells with junction
areas, hand-SPICE levels with estimated wire loads) and names the bench and
corner that made it. Corners are typ (tt, 1.20 V, 27 C), slow (ss, 1.08 V,
-40 C, passives wcs) and fast (ff, 1.32 V, 85 C, passives bcs).

| row | limit | typ | slow | fast | bench | status |
|---|---|---|---|---|---|---|
| LP rest frequency, ring P and N | at least 1.6 MHz | no value (1) | no value (1) | 2.02, 2.02 | rest | pending |
| HR noise at 1 kHz, differential at the microphone | at most 60 nV/rtHz | 294 | 180 | 1879 | noise | unmet, pending |
| HR analog supply power | at most 350 uW | 97.5 (2) | | | power | met |
| LP analog supply power | at most 10 uW (stretch 6) | 2.47 (2) | | | power | met |
| logic self-checking bench, failed checks | 0 | 0 | | | logic | met |
| logic reset test, unknown output bits | 0 | 0 | | | logic | met |
| LP function, start-up and glitches | see specification | no value (3) | | | system (long) | pending |
| HR function and glitches | see specification | no value (3) | | | system_hr (long) | pending |
| HR and LP SNDR, model agreement | 66 dB, 44 dB, 2 % | | | | model, agree | not built, pending |
| rest-frequency and gain mismatch | 6 LSB, 8 LSB, 3 % | | | | mismatch | not built, pending |
| mode change to valid codes | at most 100 us | | | | modechange | not built, pending |
| logic flow: routing and slack | 0, 0 ns | | | | flow | not built, pending |

Rows of this design beside the specification's:

| row | limit | typ | slow | fast | bench | status |
|---|---|---|---|---|---|---|
| LP rest just after SETTLE falls | at least 1.6 MHz | no value (1) | no value (1) | 1.55 | rest | unmet, pending |
| HR bias tap | at most 0.93 V at slow | 0.864 | 0.900 | 0.807 | bias | met |
| IREF mirror drain-source voltage, HR | at least 0.1 V | 0.665 | 0.355 | 1.014 | bias | met |
| pseudo-resistor drop, LP | within 50 mV | -41 | -70 | -25 | follower | unmet at slow, pending |
| pseudo-resistor drop, HR | within 50 mV | +17 | +168 | -2 | follower | unmet at slow, pending |
| gate error when SETTLE falls, LP to HR | at most 1 mV | 0.004 | 0.028 | 0.0007 | settle | met |
| shifter rise minus fall delay, HR | within 1 ns | 0.19 | 0.33 | 0.15 | shifter | met |
| shifter follows an LP-swing tap | 1 | 1 | 1 | 1 | shifter | met |
| sampler and phase counter errors | 0 | 0 | 0 | 0 | sampler | met |

(1) The whole-converter rest bench does not run through at typ and slow:
ngspice stops on 'timestep too small' at typ and its operating point fails at
slow. An earlier run at typ, with the previous version of the level shifter,
gave 2.05 MHz for both rings and 1.38 MHz just after SETTLE falls.
(2) Measured with the gates at the bias level, as just after SETTLE falls, from
an operating point that ngspice reached only through its transient fallback. At
the gates' rest level one channel draws 1.53 uA at 2.07 MHz (bias bench), which
puts LP power near 4.3 uW.
(3) The whole-circuit benches are too long for CI (see Run times).

Further figures from the same runs: follower gate current (follower bench) LP
-5.0, -0.05, -136 pA and HR +0.9, +0.4, -7.7 pA at typ, slow and fast; the HR
noise terms at typ (noise bench) of 125 nV/rtHz from gate-current shot noise,
181 from the follower's channel, 195 from the pseudo-resistors and 7.4 from
rsil; the LP rest frequency of one channel (bias bench) of 2.07, 1.71 and 2.06
MHz, a ratio of 1.21 between typ and slow; gate drift over 1 ms after SETTLE
falls (settle bench) of 0.56, 0.38 and 1.66 mV; sampler clock-to-Q (sampler
bench) of 0.17, 0.28 and 0.11 ns.

Not yet built: the Python model and the agree bench, the mismatch bench, the
modechange bench, the logic's OpenROAD flow, the drawn core and three of the
four planted faults. They stand on the pending list, which CI prints.

## Set-up and use

Two commands do all the set-up. The first runs the converter's main bench
(the whole circuit in LP from the supply ramp, at the typical corner), the
second runs the tests:

```
make bench
make test
```

`make bench BENCH=name CORNER=slow` runs any other bench at one corner, and
`make signoff` runs the whole sign-off as CI does. The main bench takes about
90 minutes (see Run times).

The project needs these tools on the path: `signoff` (the sign-off command),
ngspice 45 with its d_cosim and Icarus link, xschem, Icarus Verilog, GNU make
and Python 3. Both commands install the Python packages of requirements.txt
(numpy, scipy, pytest, matplotlib) with pip. The IHP SG13G2 kit is
expected under `$PDK_ROOT` (default /opt/pdk). Only a `signoff run` whose last
line reads `SIGNOFF PASS` counts as signed off. A run that ends in `SIGNOFF
OPEN` has failures, and every one of them is on the pending list
(signoff/pending), which CI prints.

## Plots

doc/plots/tuning_typ.png is the tuning curve of one channel (follower, rsil and
ring with 20 fF a tap) at the typical corner, from the schematic. It is a
generated file: `make tuning-plot` runs vcoadc/tuning.py, which remakes it from
one ngspice run a gate level.

## Files

| folder | contents |
|---|---|
| cells/ | leaf cells in xschem, with their symbols |
| spice/ | hand-SPICE levels: vco_core, vcoadc, and the estimated wire loads |
| rtl/ | the logic in SystemVerilog, and its d_cosim top |
| benches/ | ngspice benches, one deck each |
| vcoadc/ | Python measurements of the whole-converter benches |
| tests/ | pytest tests, the logic's Icarus benches, planted faults |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | architecture, design review, design notes |

## Run times

Each ngspice run uses one thread. Run times at the typical corner on this
machine:

| bench | run time | notes |
|---|---|---|
| logic (Icarus benches) | about 25 s | one corner |
| bias, follower, noise, settle | 5 to 25 s each | |
| shifter | 15 to 20 s | |
| sampler | 90 to 100 s | |
| power | about 5 min | typ only |
| rest | about 10 min, about 20 min at slow | whole converter, two transients |
| system (long bench) | stopped after 22 min at 8.5 us | 'timestep too small', see below |
| system_hr (long bench) | less than 0.3 us of HR in 18 min | |

The whole converter holds 2,102 PSP devices, most of them in the 42 level
shifters (924) and the 50 samplers (900). One Newton iteration of the whole
circuit takes about 27 ms, since each device evaluation takes about 12 us. In
LP the system bench ran at about 6.5 accepted time points a second during the
supply ramp and about 2.6 minutes per microsecond after it, so its 36 us take
about 90 minutes. It also stopped on 'timestep too small' at 8.5 us with gear
integration at reltol 1e-3, with or without a larger iteration limit. In HR the
two rings need about five time points a nanosecond. The whole-circuit benches
are therefore kept out of CI in benches/long/vcoadc_long.toml, and `make bench`
runs them from there (`make bench BENCH=system_hr`). The target of 15 minutes
for every run and 30 minutes for CI is not met by these two benches, and their
rows stay pending.

One CI run on this machine (8 cores) took 1,546 s, most of it in the rest
bench at the slow corner.
