# diomicvcoadc

An open-loop, pseudo-differential VCO-ADC on IHP SG13G2 that reads a
dual-backplate MEMS microphone directly. It is the audio ADC of a voice-wake
microcontroller. Each backplate drives an sg13_lv NMOS source follower whose
source, through an rsil resistor, is the supply rail of a 21-stage inverter
ring. Every ring tap is lifted to VDDD by a level shifter, and the logic
samples the 42 shifted taps, counts ring periods, and first-differences and
subtracts the two rings' phases into a 9-bit code. In high-resolution mode
(HR) the rings run near 27 MHz and the code is sampled at 5.12 MHz for a
20 kHz band. In low-power mode (LP) they run near 2.2 MHz on a few
microamperes, sampled at 1.28 MHz, and tap 0 of each ring also feeds a feature
extractor. The supply range is 1.08 to 1.32 V and the temperature range -40 to
85 C.

```
          VDDA                                                VDDD
           |                                                   |
 INP --+-- pseudores --+-- follower(P) --rsil-- ring(P) --21 lvlshift --+  SP[20:0], PH_P
       |               |                                                |
   mic |               +-- biasgen (IREF, MODE_A)                        +--> logic: sampling register,
       |               |                                                |    period counters, decode,
 INN --+-- pseudores --+-- follower(N) --rsil-- ring(N) --21 lvlshift --+    mod-336 difference
                                                                             -> CODE[8:0], VALID
 CLK --> kit buffer --> logic          ctrl --> MODE_A, SETTLE --> kit buffers
```

The design is described in the Architecture document, its review in Design
review, the failures met while building it in Design notes, and its pins and
modes in the Datasheet, all in doc/.

## Results

Benches that instantiate the drawn core (rest, power, system, system_hr,
modechange, mismatch, noise, core_rest, agree and the model's block runs) simulate its extracted layout
(capacitance only) with every other block as its schematic (xschem leaf cells
with junction areas, hand-SPICE levels with estimated wire loads outside the
core), so signoff reports them as schematic figures. The bias, follower,
settle and shifter benches are schematic only. Each figure names the bench that made
it. Corners are typ (tt, 1.20 V, 27 C), slow (ss, 1.08 V, -40 C, passives
wcs) and fast (ff, 1.32 V, 85 C, passives bcs). The figures are those of the
sign-off run listed under Run times.

| row | limit | typ | slow | fast | bench | status |
|---|---|---|---|---|---|---|
| LP function: mean-code step, -10 to +10 mV | at least 2 LSB | 23.7 | 12.3 | 25.7 | system | met |
| LP function: codes more than 3 LSB off | 0 | 0 | 0 | 0 | system | met |
| LP start-up, supply ramp to first valid code | at most 250 us | 20.2 | 20.2 | 20.2 | system | met |
| HR function: mean-code step, -20 to +20 mV | at least 4 LSB | 48.0 | | | system_hr | met |
| HR function: codes more than 3 LSB off | 0 | 0 | | | system_hr | met |
| LP to HR change, to valid codes | at most 100 us | 4.64 | 4.64 | 4.64 | modechange | met |
| HR codes after the settle window, more than 3 LSB off | 0 | 0 | 0 | 0 | modechange | met |
| LP rest frequency, ring P and N | at least 1.6 MHz | 2.37, 2.37 | 2.59, 2.59 | 3.82, 3.82 | rest | met |
| HR noise at 1 kHz, differential at the microphone | at most 60 nV/rtHz | 289 | 324 | 479 | noise | unmet after three attempts, pending |
| HR analog supply power | at most 350 uW | 104.4 | | | power | met |
| LP analog supply power, settled gates | at most 10 uW (stretch 6) | 4.76 | | | power | met; stretch met |
| HR rest offset between rings, 3 sigma of 30 samples | within 6 LSB | -4.64, +4.47 | | | mismatch | met |
| LP rest offset between rings, 3 sigma of 30 samples | within 8 LSB | -4.93, +4.75 | | | mismatch | met |
| HR tuning-gain mismatch, 3 sigma of 30 samples | within 3 % | -0.63, +0.53 | | | mismatch | met |
| logic self-checking bench, failed checks | 0 | 0 | | | logic | met |
| logic reset test, unknown output bits | 0 | 0 | | | logic | met |
| LP rest of the slower ring, extracted core (1) | at least 1.6 MHz | 2.29 | 2.59 | 2.75 | core_rest | met |
| HR peak SNDR in 20 kHz, 3-sigma mismatch bounds (model) (2) | at least 66 dB (stretch 72) | 70.2 | 67.1 | 72.0 | model | met; stretch met at fast |
| LP SNDR in 10 kHz, 25 mVp at 1 kHz (model) (2) | at least 44 dB | 62.5 | 64.3 | 61.9 | model | met |
| model agreement, LP mean code at five DC inputs (3) | within 2 % of span | 1.15 | | | agree | met |
| logic flow: routing violations | 0 | 0 | | | flow | met |
| logic flow: setup and hold slack, slow library corner | at least 0 ns | 0.42, 0.37 | | | flow | met |
| logic flow: setup and hold slack, fast library corner | at least 0 ns | 0.76, 0.13 | | | flow | met |

Rows of this design beside the specification's:

| row | limit | typ | slow | fast | bench | status |
|---|---|---|---|---|---|---|
| LP rest just after SETTLE falls | at least 1.6 MHz | 2.29 | 2.59 | 2.75 | rest | met |
| HR bias tap | at most 0.93 V at slow | | 0.899 | | bias | met |
| IREF mirror drain-source voltage, HR | at least 0.1 V | 0.711 | 0.428 | 0.992 | bias | met |
| pseudo-resistor drop, LP | within 50 mV | -3.0 | +0.04 | -36.1 | follower | met |
| pseudo-resistor drop, HR | within 50 mV | +26.9 | +7.1 | -38.4 | follower | met |
| gate error when SETTLE falls, LP to HR | at most 1 mV | 0.245 | 0.339 | 0.253 | settle | met |
| shifter rise minus fall delay, HR | within 1 ns | 0.19 | 0.68 | 0.05 | shifter | met |
| shifter follows an LP-swing tap | 1 | 1 | 1 | 1 | shifter | met |

(1) The core alone, extracted from its drawn layout (drc and lvs pass,
205.9 fF of wiring, 4,217 um2), judged in its own configuration, which lists
only vco_core. The bench holds its gates at the LP bias level from the bias
generator's and pseudo-resistors' schematics, which its deck includes, as just
after SETTLE falls.

(2) From the model bench in the clean-clone CI run under Run times, its tuning
curves swept on the analog transistors with the shifter inputs as tap load.
With the front end's noise added, the model gives 68.0, 64.4 and 68.4 dB in HR
and 46.8, 47.2 and 44.4 dB in LP at typ, slow and fast. The LP figures with
the front end's noise are lower than before because the LP gate hold puts the
gate's high-pass near 160 to 410 Hz, so more of the gate node's noise falls in
the LP band. The datasheet gives the model's other figures. The flow rows come
from the same CI run (1,828 cells, 26,200 um2 of cells).

(3) The agree bench at typ in the clean-clone CI run under Run times: five LP
runs of 128 clocks on the analog transistors (bias, gate holds, extracted
core, each tap loaded by its shifter's input devices and wire), with each
ring's phase counted at every clock edge as the logic decodes it, against the
model at the same inputs. At -60, -30, 0, +30 and +60 mV the transistors give
-37.77, -18.99, -0.01, +18.98 and +37.77 LSB over 128 clocks and the model
-38.64, -19.29, 0.00, +19.29 and +38.64 LSB. The model carries the gate's
high-pass (156 Hz at typ in LP), which takes about 5% off a DC step over the
record. The whole circuit with its logic, run once outside CI at +60 mV with
the earlier gate hold (`make agree-full`), is compared in Design notes, Agree
bench on the analog transistors.

Further figures from the same CI run, at typ, slow and fast. Follower gate
current (follower bench) in LP -4.7, -0.02 and -109 pA and in HR +1.07, +0.79
and -4.8 pA. Set current of the gate hold 1.85, 3.00 and 5.41 pA in HR and
42.5, 45.0 and 67.7 pA in LP, and time constant of the gate node 50.5, 16.2
and 6.5 ms in HR and 0.98, 0.82 and 0.32 ms in LP. HR noise terms at typ
(noise bench, extracted core) of 124 nV/rtHz from gate-current shot noise,
178 from the follower's channel, 192 from the gate holds and 7.3 from rsil;
the rings, held still, add 0.13. VDDD current at typ (power bench) of 8.26 uA
in LP and 77.2 uA in HR, most of it the shifters' mirror current (161 nA a
shifter with OUT low and 1.1 nA with OUT high, shifter bench), so VDDA and the
shifters together take 14.68 uW in LP. LP analog supply power with the gates
at the bias level, as just after SETTLE falls (power bench), 4.59 uW. Settled
LP ring current of one channel (bias bench) 1.47, 2.06 and 2.47 uA. HR ladder
current (bias bench) 6.1, 3.4 and 10.1 uA. Gate error 16 LP clocks after an
HR to LP change (settle bench) 0.009, 0.002 and 0.077 mV. The crossing runs
are in doc/crossings.rst.

After power-up the LP bias reaches its level before SETTLE first falls at
every corner, so the gates are released at the bias level (Design notes, LP
start-up at the slow corner).

## Set-up and use

Two commands do all the set-up. The first runs the converter's main bench
(the whole circuit in LP from the supply ramp, at the typical corner), the
second runs the tests:

```
make bench
make test
```

`make bench BENCH=name CORNER=slow` runs any other bench at one corner,
`make rate` runs the time-point rate probe, and `make signoff` runs the whole
sign-off of the converter as CI does (CI also runs `signoff run
signoff/vco_core.toml` for the drawn core, beside it). `make agree` runs the
agree bench at typ as the sign-off does, `make agree-full` the same five
inputs on the whole circuit with its logic (hours, outside CI), and `make
crossings` the crossing runs. `make hold-mismatch` and `make gate-pumping` run
the gate-hold checks at the three corners (about a minute each, outside CI).

The project needs these tools on the path: `signoff` (the sign-off command),
ngspice 45 with its d_cosim and Icarus link, xschem, Magic, Icarus Verilog,
OpenROAD and Yosys with the OpenROAD flow scripts (`$FLOW_HOME`, default
/opt/orfs/flow), GNU make and Python 3. Both commands install the Python packages of
requirements.txt (numpy, scipy, pytest, matplotlib) with pip. The IHP SG13G2
kit is expected under `$PDK_ROOT` (default /opt/pdk). Only a `signoff run`
whose last line reads `SIGNOFF PASS` counts as signed off. A run that ends in
`SIGNOFF OPEN` has failures, and every one of them is on the pending list
(signoff/pending), which CI prints.

## Plots

Every plot is a generated file. doc/plots/model_tuning.png (tuning curves of
ring P in both modes at the three corners), doc/plots/model_hr_sndr.png (HR
SNDR against amplitude) and doc/plots/model_lp_spectrum.png (LP output
spectrum at typ) come from the model bench: `make model-runs` runs it at each
corner and `make model-plots` draws them from its saved results
(model/plots.py). doc/plots/vco_core_layout.png is the drawn core (`make
layout-plot` runs layout/plot.py on the GDS that `make layout` draws). The
datasheet's results table, doc/results.rst, is written by `make results`
(vcoadc/results.py) from the last sign-off run's tables, here the clean-clone
CI run under Run times.

## Files

| folder | contents |
|---|---|
| cells/ | leaf cells in xschem, with their symbols |
| spice/ | hand-SPICE levels: vco_core, vcoadc and its analog part vcoadc_front, vcoadc_analog (the analog part with each tap loaded by its shifter inputs and wire), the shifter-row tap load, the flip-flop loads, the estimated wire loads and the settled-gate channel copy that the rest and power benches use |
| layout/ | the Magic Tcl script that draws vco_core, and its plot script |
| rtl/ | the logic in SystemVerilog, and its d_cosim top |
| benches/ | ngspice benches, one deck each, and the rate probe |
| vcoadc/ | Python measurements of the whole-converter benches, the agree bench and the results table |
| model/ | the Python model of the converter and its command bench |
| flow/ | the logic's OpenROAD flow script, constraints and figures |
| tests/ | pytest tests, the logic's Icarus benches, planted faults |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | architecture, design review, design notes, datasheet |

## Run times

Each ngspice run uses one thread. The figures above come from one clean-clone
`.ci/run` of this revision on this machine (8 cores), which ran `signoff run
signoff/vcoadc.toml` on seven cores with `signoff run signoff/vco_core.toml`
beside it on one, and took 44.8 minutes of wall time (2,687 s, exit 0,
SIGNOFF OPEN for the converter with hr_noise pending, SIGNOFF PASS for the
drawn core, planted faults 3 of 3 and 1 of 1). Nothing else ran on the
machine. The run order follows the locked rows, so the 30 mismatch samples
come before the whole-circuit benches. An earlier clean-clone run of the same
circuits (2,827 s) gave the same figures.

Run time of each run in that CI, from its run folders' file times:

| bench | simulated time | typ | slow | fast |
|---|---|---|---|---|
| agree (five LP runs of 128 clocks and the model's block runs, one slot) | 5 x 109 us | 17.2 min | | |
| system (LP from the supply ramp, xtrtol 3) | 25.6 us | 7.7 min | 3.9 min | 8.7 min |
| system_hr (HR from a settled start) | 3.35 us | 14.7 min | | |
| modechange (LP start, HR settle window) | 5.7 us | 18.3 min | 13.0 min | 17.8 min |
| mismatch, one of 30 samples | 2 x 0.32 us HR, 2 x 1.6 us LP | 3.1 min mean, 4.1 at most | | |
| power (three runs) | 11 us | 7.5 min | | |
| model (block runs and numpy) | | 4.5 min | 5.0 min | 3.8 min |
| rest (two runs of 5 us) | 10 us | 3.3 min | 3.6 min | 3.3 min |
| core_rest (drawn core's configuration) | 6 us | 3.4 min | 2.0 min | 3.0 min |
| shifter | 5 us | 1.3 min | 1.3 min | 1.2 min |
| bias, follower, noise, settle | | under 1 min each | | |
| logic (Icarus benches) | | 0.8 min | | |
| flow (two threads) | | 6.7 min | | |

The whole-circuit agree deck (`make agree-full`) took 105 minutes for one
input with the machine shared.

The whole converter holds about 380 PSP devices, and each device evaluation
takes about 12 us, so run time is set by devices times time points. The rate
probe (`make rate`, typical corner, gear, reltol 1e-3) gives:

| run | s per simulated us | time points per us | Newton iterations per us |
|---|---|---|---|
| core alone, LP | 1.4 | 358 | 1,574 |
| core, 42 shifters and their bridges, LP | 42 | 2,456 | 9,591 |
| core, 42 shifters, no bridges, LP | 17.6 | 1,036 | |
| core alone, HR | 17.5 | 5,750 | 21,510 |
| core, 42 shifters and their bridges, HR | 214 | 14,180 | 50,010 |

The targets were 10 and 200 s a simulated microsecond. Each bridge output event
is a breakpoint of the analog solver, which is why LP misses its target by four
times. A looser reltol moved the ring frequency by 0.45% in LP and 1.5% in HR,
so it is not used. With the logic in d_cosim the whole circuit runs at about
26 s a microsecond in LP and about 300 s in HR (system and system_hr at typ
with the schematic core, run alone).

