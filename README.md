# diomicvcoadc

An open-loop, pseudo-differential VCO-ADC on IHP SG13G2 that reads a
dual-backplate MEMS microphone directly. It is the audio ADC of a voice-wake
microcontroller. Each backplate drives an sg13_lv NMOS source follower whose
source, through an rsil resistor, is the supply rail of a 21-stage inverter
ring. Every ring tap is lifted to VDDD by a level shifter, and the logic
samples the 42 shifted taps, counts ring periods, and first-differences and
subtracts the two rings' phases into a 9-bit code. In high-resolution mode
(HR) the rings run near 26 MHz and the code is sampled at 5.12 MHz for a band
from 20 Hz to 20 kHz. In low-power mode (LP) they run near 2 MHz on a few
microamperes, each follower's drain on a cascode, sampled at 1.28 MHz for a
band from 20 Hz to 10 kHz, and tap 0 of each ring also feeds a feature
extractor. The supply range is 1.08 to 1.32 V and the temperature range -40 to
85 C.

```
          VDDA -- cascode(P), cascode(N): follower drains       VDDD
           |                                                   |
 INP --+-- pseudores --+-- follower(P) --rsil-- ring(P) --21 lvlshift --+  SP[20:0], PH_P
       |               |                                                |
   mic |               +-- biasgen (IREF, MODE_A, VCASC)                 +--> logic: sampling register,
       |               |                                                |    period counters, decode,
 INN --+-- pseudores --+-- follower(N) --rsil-- ring(N) --21 lvlshift --+    mod-336 difference
                                                                             -> CODE[8:0], VALID
 CLK --> kit buffer --> logic          ctrl --> MODE_A, SETTLE, HOLD --> kit buffers
```

The design is described in the Architecture document, its review in Design
review, the failures met while building it in Design notes, and its pins and
modes in the Datasheet, all in doc/.

## Results

Benches that instantiate the drawn core (rest, power, system, system_hr,
modechange, mismatch, powerup, noise, core_rest, agree and the model's block runs) simulate its extracted layout
(capacitance only) with every other block as its schematic (xschem leaf cells
with junction areas, hand-SPICE levels with estimated wire loads outside the
core), so signoff reports them as schematic figures. The bias, follower,
settle and shifter benches are schematic only. Each figure names the bench that made
it. Corners are typ (tt, 1.20 V, 27 C), slow (ss, 1.08 V, -40 C, passives
wcs) and fast (ff, 1.32 V, 85 C, passives bcs). The figures are those of the
sign-off run listed under Run times.

| row | limit | typ | slow | fast | bench | status |
|---|---|---|---|---|---|---|
| LP function: mean-code step, -10 to +10 mV | at least 2 LSB | 23.3 | 33.3 | 20.7 | system | met |
| LP function: codes more than 3 LSB off | 0 | 0 | 0 | 0 | system | met |
| LP start-up, supply ramp to first valid code | at most 250 us | 20.2 | 20.2 | 20.2 | system | met |
| HR function: mean-code step, -20 to +20 mV | at least 4 LSB | 48.0 | | | system_hr | met |
| HR function: codes more than 3 LSB off | 0 | 0 | | | system_hr | met |
| LP to HR change, to valid codes | at most 100 us | 4.64 | 4.64 | 4.64 | modechange | met |
| HR codes after the settle window, more than 3 LSB off | 0 | 0 | 0 | 0 | modechange | met |
| LP rest frequency, ring P and N | at least 1.6 MHz | 1.97, 1.97 | 2.30, 2.30 | 2.86, 2.86 | rest | met |
| HR noise at 1 kHz, differential at the microphone | at most 60 nV/rtHz | 288 | 325 | 463 | noise | unmet after three attempts, pending |
| HR analog supply power | at most 350 uW | 104.3 | | | power | met |
| LP analog supply power, settled gates | at most 10 uW (stretch 6) | 4.38 | | | power | met; stretch met |
| HR rest offset between rings, 3 sigma of 30 samples | within 6 LSB | -3.64, +3.41 | | | mismatch | met |
| LP rest offset between rings, 3 sigma of 30 samples | within 8 LSB | -3.73, +3.51 | | | mismatch | met |
| HR tuning-gain mismatch, 3 sigma of 30 samples | within 3 % | -0.49, +0.47 | | | mismatch | met |
| logic self-checking bench, failed checks | 0 | 0 | | | logic | met |
| logic reset test, unknown output bits | 0 | 0 | | | logic | met |
| LP rest of the slower ring, extracted core (1) | at least 1.6 MHz | 1.91 | 2.32 | 2.11 | core_rest | met |
| HR peak SNDR from 20 Hz to 20 kHz with the front end's noise, 3-sigma mismatch bounds (model) (2) | at least 66 dB (stretch 72) | 61.9 | 57.3 | 59.5 | model | unmet after three attempts, pending |
| LP SNDR from 20 Hz to 10 kHz with the front end's noise, 25 mVp at 1 kHz (model) (2) | at least 44 dB | 48.1 | 47.8 | 46.0 | model | met |
| model agreement, LP mean code at five DC inputs (3) | within 2 % of span | 0.83 | | | agree | met |
| logic flow: routing violations | 0 | 0 | | | flow | met |
| logic flow: setup and hold slack, slow library corner | at least 0 ns | 0.43, 0.37 | | | flow | met |
| logic flow: setup and hold slack, fast library corner | at least 0 ns | 0.77, 0.12 | | | flow | met |

Rows of this design beside the specification's:

| row | limit | typ | slow | fast | bench | status |
|---|---|---|---|---|---|---|
| LP rest just after SETTLE falls | at least 1.6 MHz | 1.91 | 2.32 | 2.11 | rest | met |
| HR bias tap | at most 0.93 V at slow | | 0.899 | | bias | met |
| IREF mirror drain-source voltage, HR | at least 0.1 V | 0.711 | 0.428 | 0.992 | bias | met |
| pseudo-resistor drop, LP | within 50 mV | -3.2 | +0.8 | -32.3 | follower | met |
| pseudo-resistor drop, HR | within 50 mV | +31.6 | +7.0 | -31.6 | follower | met |
| gate error when SETTLE falls, LP to HR | at most 1 mV | 0.246 | 0.341 | 0.254 | settle | met |
| shifter rise minus fall delay, HR | within 1 ns | 0.21 | 0.68 | 0.04 | shifter | met |
| shifter follows an LP-swing tap | 1 | 1 | 1 | 1 | shifter | met |
| edges in each ring after a power-up from the supply ramp, every one of 10 mismatch samples (4) | exactly 1 | 1 | 1 | 1 | powerup | met |

(1) The core alone, extracted from its drawn layout (drc and lvs pass,
217.6 fF of wiring, 4,262 um2), judged in its own configuration, which lists
only vco_core. The bench holds its gates at the LP bias level from the bias
generator's and pseudo-resistors' schematics, which its deck includes, as just
after SETTLE falls.

(2) From the model bench in the clean-clone CI run under Run times, its tuning
curves swept on the analog transistors with the shifter inputs as tap load.
Both rows count the front end's noise from 20 Hz. Its density from the
front end's .noise is integrated through the gate's high-pass and added as a
power to each record's noise. The front end alone gives 52.2, 61.7 and
87.4 uVrms from 20 Hz to 20 kHz in HR, and 67.8, 71.0 and 87.0 uVrms from
20 Hz to 10 kHz in LP, at typ, slow and fast. With the front end silent the
model gives 68.4, 65.0 and 69.7 dB in HR and 60.6, 61.7 and 60.7 dB in LP.
The HR row is unmet, because the shot noise of the gate tunnelling current and
of the hold that carries it flows into the microphone's 1.5 pF, and three attempts
did not bring it within reach (Design notes, SNDR with the front end's noise).
The LP row is met because each follower's drain sits on a cascode in LP,
which removes the LP gate current and moves the LP high-pass to 12.7, 19.7
and 29.8 Hz. The datasheet gives the model's other figures. The flow rows
come from the same CI run (1,968 cells, 27,691 um2 of cells).

(3) The agree bench at typ in the clean-clone CI run under Run times: five LP
runs of 128 clocks on the analog transistors (bias, gate holds, drain
cascodes, extracted core, each tap loaded by its shifter's input devices and
wire), with each ring's phase counted at every clock edge as the logic
decodes it, against the model at the same inputs. At -60, -30, 0, +30 and
+60 mV the transistors give -33.01, -16.48, 0.00, +16.47 and +33.01 LSB over
128 clocks and the model -33.55, -16.74, 0.00, +16.74 and +33.55 LSB. The
model carries the gate's high-pass (12.7 Hz at typ in LP). The whole circuit
with its logic, run once outside CI at +60 mV with an earlier gate hold
(`make agree-full`), is compared in Design notes, Agree bench on the analog
transistors.

(4) The powerup bench in the clean-clone CI run under Run times: the analog
transistors (bias, gate holds, drain cascodes, extracted core with the hold
device of each ring, each tap loaded by its shifter's input devices and wire)
start from a 1 us supply ramp with no initial condition, with SETTLE and HOLD
driven as the logic drives them after a reset released at the end of the
ramp, in LP. Each of 10 fixed-seed mismatch samples at each corner has one
edge in each ring from 1 to 4 us after SETTLE falls, with tap 0 at 1.76 to
1.99, 2.12 to 2.49 and 1.94 to 2.17 MHz at typ, slow and fast.

Further figures from the same CI run, at typ, slow and fast. Follower gate
current (follower bench) in LP +0.04, +0.07 and -0.53 pA and in HR +1.19,
+0.81 and -3.52 pA. Set current of the gate hold 1.85, 3.00 and 5.20 pA in HR
and 3.90, 4.62 and 19.9 pA in LP, and time constant of the gate node 57.3,
16.1 and 7.4 ms in HR and 12.4, 8.1 and 5.2 ms in LP. HR noise terms at typ
(noise bench, extracted core) of 122 nV/rtHz from gate-current shot noise,
179 from the follower's channel, 190 from the gate holds and 7.3 from rsil;
the rings, held still, add 0.13. VDDD current at typ (power bench) of 7.24 uA
in LP and 76.9 uA in HR, most of it the shifters' mirror current (155 nA a
shifter with OUT low, shifter bench), so VDDA and the shifters together take
13.06 uW in LP. LP analog supply power with the gates at the bias level, as
just after SETTLE falls (power bench), 4.23 uW. Settled LP ring current of
one channel (bias bench) 1.19, 1.80 and 1.82 uA. HR ladder current (bias
bench) 6.3, 3.6 and 10.4 uA. Gate error 16 LP clocks after an HR to LP change
(settle bench) 0.001, 0.002 and 0.022 mV, and the cascode line's error when
VALID rises in LP under 1 uV at every corner. The crossing runs are in
doc/crossings.rst.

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
beside it on one, and took 43.3 minutes of wall time (2,597 s, exit 0,
SIGNOFF OPEN for the converter with hr_sndr and hr_noise pending, SIGNOFF PASS
for the drawn core, planted faults 3 of 3 and 1 of 1). Nothing else ran on the
machine. That is above the 30 minutes that CI aims at, and below its limit of
60. The machine ran every bench about 1.4 to 2.5 times slower than in the CI
run of the revision before the ring hold. The rest bench at typ, run alone
on each of the two revisions, took 122.6 s before the hold and 122.3 s with
it, where that earlier CI run had taken 1.4 minutes. The run order follows
the locked rows, so the 30 mismatch samples come before the whole-circuit
benches, and the 30 powerup samples ran last, beside the flow bench.

Run time of each run in that CI, from its run folders' file times:

| bench | simulated time | typ | slow | fast |
|---|---|---|---|---|
| agree (five LP runs of 128 clocks and the model's block runs, one slot) | 5 x 109 us | 15.6 min | | |
| system (LP from the supply ramp, xtrtol 3) | 25.6 us | 7.5 min | 7.7 min | 6.1 min |
| system_hr (HR from a settled start) | 3.35 us | 12.8 min | | |
| modechange (LP start, HR settle window) | 5.7 us | 10.3 min | 8.5 min | 10.7 min |
| mismatch, one of 30 samples | 2 x 0.32 us HR, 2 x 2.4 us LP | 3.1 min mean, 4.2 at most | | |
| powerup, one of 10 samples at each corner | 19 us | 0.6 min mean | 1.0 min mean | 0.5 min mean |
| power (three runs) | 11 us | 6.5 min | | |
| model (block runs and numpy) | | 5.3 min | 5.5 min | 4.6 min |
| rest (two runs of 5 us) | 10 us | 2.9 min | 3.3 min | 3.2 min |
| core_rest (drawn core's configuration) | 6 us | 3.0 min | 1.5 min | 2.8 min |
| shifter | 5 us | 1.1 min | 1.3 min | 1.1 min |
| bias, follower, noise, settle | | under 1 min each | | |
| logic (Icarus benches) | | 1.0 min | | |
| flow (two threads) | | 8.8 min | | |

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

