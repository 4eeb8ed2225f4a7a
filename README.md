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

The design is described in doc/architecture.rst, its review in
doc/design_review.rst, and the failures met while building it in
doc/design_notes.rst.

## Results

RESULTS_TABLE

## Set-up and use

Two commands do all the set-up. The first runs the converter's main bench
(the whole circuit in LP from the supply ramp, at the typical corner), the
second runs the tests:

```
make bench
make test
```

`make bench BENCH=name CORNER=slow` runs any other bench at one corner.
`make signoff` runs the whole sign-off.

The project needs these tools on the path: `signoff` (the sign-off command),
ngspice 45 with its d_cosim and Icarus link, xschem, Icarus Verilog, GNU make,
and Python 3 with numpy and pytest (`requirements.txt`). The IHP SG13G2 kit is
expected under `$PDK_ROOT` (default /opt/pdk). Only a `signoff run` whose last
line reads `SIGNOFF PASS` counts as signed off. A run that ends in `SIGNOFF
OPEN` has failures, and every one of them is on the pending list
(signoff/pending), which CI prints.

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

RUN_TIMES
