* vcoadc: the converter's transistors, from the backplates to the sampled phase words
.subckt vcoadc INP INN IREF CLK SETTLE_L MODE_L
+ QP0 QP1 QP2 QP3 QP4 QP5 QP6 QP7 QP8 QP9 QP10 QP11 QP12 QP13 QP14 QP15 QP16 QP17 QP18 QP19 QP20 QP21 QP22 QP23 QP24
+ QN0 QN1 QN2 QN3 QN4 QN5 QN6 QN7 QN8 QN9 QN10 QN11 QN12 QN13 QN14 QN15 QN16 QN17 QN18 QN19 QN20 QN21 QN22 QN23 QN24
+ PH_P PH_N VDDA VDDD VSS

* clock and logic outputs through kit buffers
xbclk CLKB CLK VDDD VSS sg13g2_buf_8
xbset SETTLE SETTLE_L VDDD VSS sg13g2_buf_1
xbmode MODE_A MODE_L VDDD VSS sg13g2_buf_1

* bias and gate hold
xbias IREF MODE_A BIAS VDDA VDDD VSS biasgen
xprp BIAS INP SETTLE VDDD VSS pseudores
xprn BIAS INN SETTLE VDDD VSS pseudores

* followers and rings
xcore INP INN
+ TP0 TP1 TP2 TP3 TP4 TP5 TP6 TP7 TP8 TP9 TP10 TP11 TP12 TP13 TP14 TP15 TP16 TP17 TP18 TP19 TP20
+ TN0 TN1 TN2 TN3 TN4 TN5 TN6 TN7 TN8 TN9 TN10 TN11 TN12 TN13 TN14 TN15 TN16 TN17 TN18 TN19 TN20
+ VRP VRN VDDA VSS vco_core

* channel P shifters
xlsP0 TP0 TP1 PH_P VDDD VSS lvlshift
xlsP1 TP1 TP2 SP1 VDDD VSS lvlshift
xlsP2 TP2 TP3 SP2 VDDD VSS lvlshift
xlsP3 TP3 TP4 SP3 VDDD VSS lvlshift
xlsP4 TP4 TP5 SP4 VDDD VSS lvlshift
xlsP5 TP5 TP6 SP5 VDDD VSS lvlshift
xlsP6 TP6 TP7 SP6 VDDD VSS lvlshift
xlsP7 TP7 TP8 SP7 VDDD VSS lvlshift
xlsP8 TP8 TP9 SP8 VDDD VSS lvlshift
xlsP9 TP9 TP10 SP9 VDDD VSS lvlshift
xlsP10 TP10 TP11 SP10 VDDD VSS lvlshift
xlsP11 TP11 TP12 SP11 VDDD VSS lvlshift
xlsP12 TP12 TP13 SP12 VDDD VSS lvlshift
xlsP13 TP13 TP14 SP13 VDDD VSS lvlshift
xlsP14 TP14 TP15 SP14 VDDD VSS lvlshift
xlsP15 TP15 TP16 SP15 VDDD VSS lvlshift
xlsP16 TP16 TP17 SP16 VDDD VSS lvlshift
xlsP17 TP17 TP18 SP17 VDDD VSS lvlshift
xlsP18 TP18 TP19 SP18 VDDD VSS lvlshift
xlsP19 TP19 TP20 SP19 VDDD VSS lvlshift
xlsP20 TP20 TP0 SP20 VDDD VSS lvlshift

* channel P phase counter and samplers
xtgP PH_P RP0 RP1 FP0 FP1 VDDD VSS toggle
xsmP0 PH_P CLKB QP0 VDDD VSS sampler
xsmP1 SP1 CLKB QP1 VDDD VSS sampler
xsmP2 SP2 CLKB QP2 VDDD VSS sampler
xsmP3 SP3 CLKB QP3 VDDD VSS sampler
xsmP4 SP4 CLKB QP4 VDDD VSS sampler
xsmP5 SP5 CLKB QP5 VDDD VSS sampler
xsmP6 SP6 CLKB QP6 VDDD VSS sampler
xsmP7 SP7 CLKB QP7 VDDD VSS sampler
xsmP8 SP8 CLKB QP8 VDDD VSS sampler
xsmP9 SP9 CLKB QP9 VDDD VSS sampler
xsmP10 SP10 CLKB QP10 VDDD VSS sampler
xsmP11 SP11 CLKB QP11 VDDD VSS sampler
xsmP12 SP12 CLKB QP12 VDDD VSS sampler
xsmP13 SP13 CLKB QP13 VDDD VSS sampler
xsmP14 SP14 CLKB QP14 VDDD VSS sampler
xsmP15 SP15 CLKB QP15 VDDD VSS sampler
xsmP16 SP16 CLKB QP16 VDDD VSS sampler
xsmP17 SP17 CLKB QP17 VDDD VSS sampler
xsmP18 SP18 CLKB QP18 VDDD VSS sampler
xsmP19 SP19 CLKB QP19 VDDD VSS sampler
xsmP20 SP20 CLKB QP20 VDDD VSS sampler
xsmP21 RP0 CLKB QP21 VDDD VSS sampler
xsmP22 RP1 CLKB QP22 VDDD VSS sampler
xsmP23 FP0 CLKB QP23 VDDD VSS sampler
xsmP24 FP1 CLKB QP24 VDDD VSS sampler

* channel N shifters
xlsN0 TN0 TN1 PH_N VDDD VSS lvlshift
xlsN1 TN1 TN2 SN1 VDDD VSS lvlshift
xlsN2 TN2 TN3 SN2 VDDD VSS lvlshift
xlsN3 TN3 TN4 SN3 VDDD VSS lvlshift
xlsN4 TN4 TN5 SN4 VDDD VSS lvlshift
xlsN5 TN5 TN6 SN5 VDDD VSS lvlshift
xlsN6 TN6 TN7 SN6 VDDD VSS lvlshift
xlsN7 TN7 TN8 SN7 VDDD VSS lvlshift
xlsN8 TN8 TN9 SN8 VDDD VSS lvlshift
xlsN9 TN9 TN10 SN9 VDDD VSS lvlshift
xlsN10 TN10 TN11 SN10 VDDD VSS lvlshift
xlsN11 TN11 TN12 SN11 VDDD VSS lvlshift
xlsN12 TN12 TN13 SN12 VDDD VSS lvlshift
xlsN13 TN13 TN14 SN13 VDDD VSS lvlshift
xlsN14 TN14 TN15 SN14 VDDD VSS lvlshift
xlsN15 TN15 TN16 SN15 VDDD VSS lvlshift
xlsN16 TN16 TN17 SN16 VDDD VSS lvlshift
xlsN17 TN17 TN18 SN17 VDDD VSS lvlshift
xlsN18 TN18 TN19 SN18 VDDD VSS lvlshift
xlsN19 TN19 TN20 SN19 VDDD VSS lvlshift
xlsN20 TN20 TN0 SN20 VDDD VSS lvlshift

* channel N phase counter and samplers
xtgN PH_N RN0 RN1 FN0 FN1 VDDD VSS toggle
xsmN0 PH_N CLKB QN0 VDDD VSS sampler
xsmN1 SN1 CLKB QN1 VDDD VSS sampler
xsmN2 SN2 CLKB QN2 VDDD VSS sampler
xsmN3 SN3 CLKB QN3 VDDD VSS sampler
xsmN4 SN4 CLKB QN4 VDDD VSS sampler
xsmN5 SN5 CLKB QN5 VDDD VSS sampler
xsmN6 SN6 CLKB QN6 VDDD VSS sampler
xsmN7 SN7 CLKB QN7 VDDD VSS sampler
xsmN8 SN8 CLKB QN8 VDDD VSS sampler
xsmN9 SN9 CLKB QN9 VDDD VSS sampler
xsmN10 SN10 CLKB QN10 VDDD VSS sampler
xsmN11 SN11 CLKB QN11 VDDD VSS sampler
xsmN12 SN12 CLKB QN12 VDDD VSS sampler
xsmN13 SN13 CLKB QN13 VDDD VSS sampler
xsmN14 SN14 CLKB QN14 VDDD VSS sampler
xsmN15 SN15 CLKB QN15 VDDD VSS sampler
xsmN16 SN16 CLKB QN16 VDDD VSS sampler
xsmN17 SN17 CLKB QN17 VDDD VSS sampler
xsmN18 SN18 CLKB QN18 VDDD VSS sampler
xsmN19 SN19 CLKB QN19 VDDD VSS sampler
xsmN20 SN20 CLKB QN20 VDDD VSS sampler
xsmN21 RN0 CLKB QN21 VDDD VSS sampler
xsmN22 RN1 CLKB QN22 VDDD VSS sampler
xsmN23 FN0 CLKB QN23 VDDD VSS sampler
xsmN24 FN1 CLKB QN24 VDDD VSS sampler

* estimated wire loads, removed once the core is drawn
xwires INP INN VRP VRN CLKB
+ TP0 TP1 TP2 TP3 TP4 TP5 TP6 TP7 TP8 TP9 TP10 TP11 TP12 TP13 TP14 TP15 TP16 TP17 TP18 TP19 TP20
+ TN0 TN1 TN2 TN3 TN4 TN5 TN6 TN7 TN8 TN9 TN10 TN11 TN12 TN13 TN14 TN15 TN16 TN17 TN18 TN19 TN20
+ PH_P SP1 SP2 SP3 SP4 SP5 SP6 SP7 SP8 SP9 SP10 SP11 SP12 SP13 SP14 SP15 SP16 SP17 SP18 SP19 SP20
+ PH_N SN1 SN2 SN3 SN4 SN5 SN6 SN7 SN8 SN9 SN10 SN11 SN12 SN13 SN14 SN15 SN16 SN17 SN18 SN19 SN20
+ VSS vcoadc_wires
.ends vcoadc
