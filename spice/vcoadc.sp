* vcoadc: the converter's transistors, from the backplates to the shifted taps

* vcoadc_front: bias, gate holds and the drawn core, with the buffers of the
* logic outputs that reach them
.subckt vcoadc_front INP INN IREF SETTLE_L MODE_L HOLD_L
+ TP0 TP1 TP2 TP3 TP4 TP5 TP6 TP7 TP8 TP9 TP10 TP11 TP12 TP13 TP14 TP15 TP16 TP17 TP18 TP19 TP20
+ TN0 TN1 TN2 TN3 TN4 TN5 TN6 TN7 TN8 TN9 TN10 TN11 TN12 TN13 TN14 TN15 TN16 TN17 TN18 TN19 TN20
+ VRP VRN VDDA VDDD VSS

* logic outputs through kit buffers
xbset SETTLE SETTLE_L VDDD VSS sg13g2_buf_1
xbmode MODE_A MODE_L VDDD VSS sg13g2_buf_1
xbhold HOLD HOLD_L VDDD VSS sg13g2_buf_1

* bias and gate hold
xbias IREF MODE_A BIAS PRBIAS VDDA VDDD VSS VCASC BYPASS_B biasgen
xprp BIAS INP PRBIAS SETTLE MODE_A VDDD VSS pseudores
xprn BIAS INN PRBIAS SETTLE MODE_A VDDD VSS pseudores

* followers and rings
xcore INP INN
+ TP0 TP1 TP2 TP3 TP4 TP5 TP6 TP7 TP8 TP9 TP10 TP11 TP12 TP13 TP14 TP15 TP16 TP17 TP18 TP19 TP20
+ TN0 TN1 TN2 TN3 TN4 TN5 TN6 TN7 TN8 TN9 TN10 TN11 TN12 TN13 TN14 TN15 TN16 TN17 TN18 TN19 TN20
+ VRP VRN VDDA VSS DP DN HOLD vco_core

* drain cascodes beside the core, with estimated wires: about 30 um to each
* drain pin and 100 um of cascode line
xcasp VDDA DP VCASC BYPASS_B cascode
xcasn VDDA DN VCASC BYPASS_B cascode
cdp DP VSS 5f
cdn DN VSS 5f
cvcasc VCASC VSS 15f
.ends vcoadc_front

.subckt vcoadc INP INN IREF CLK CLKB SETTLE_L MODE_L HOLD_L
+ PH_P SP1 SP2 SP3 SP4 SP5 SP6 SP7 SP8 SP9 SP10 SP11 SP12 SP13 SP14 SP15 SP16 SP17 SP18 SP19 SP20
+ PH_N SN1 SN2 SN3 SN4 SN5 SN6 SN7 SN8 SN9 SN10 SN11 SN12 SN13 SN14 SN15 SN16 SN17 SN18 SN19 SN20
+ VDDA VDDD VSS

* clock through a kit buffer
xbclk CLKB CLK VDDD VSS sg13g2_buf_8

* bias, gate holds, followers and rings
xfront INP INN IREF SETTLE_L MODE_L HOLD_L
+ TP0 TP1 TP2 TP3 TP4 TP5 TP6 TP7 TP8 TP9 TP10 TP11 TP12 TP13 TP14 TP15 TP16 TP17 TP18 TP19 TP20
+ TN0 TN1 TN2 TN3 TN4 TN5 TN6 TN7 TN8 TN9 TN10 TN11 TN12 TN13 TN14 TN15 TN16 TN17 TN18 TN19 TN20
+ VRP VRN VDDA VDDD VSS vcoadc_front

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

* sampling flip-flop inputs
xflops
+ PH_P SP1 SP2 SP3 SP4 SP5 SP6 SP7 SP8 SP9 SP10 SP11 SP12 SP13 SP14 SP15 SP16 SP17 SP18 SP19 SP20
+ PH_N SN1 SN2 SN3 SN4 SN5 SN6 SN7 SN8 SN9 SN10 SN11 SN12 SN13 SN14 SN15 SN16 SN17 SN18 SN19 SN20
+ VSS vcoadc_flop_load

* estimated wire loads outside the drawn core
xwires INP INN CLKB
+ TP0 TP1 TP2 TP3 TP4 TP5 TP6 TP7 TP8 TP9 TP10 TP11 TP12 TP13 TP14 TP15 TP16 TP17 TP18 TP19 TP20
+ TN0 TN1 TN2 TN3 TN4 TN5 TN6 TN7 TN8 TN9 TN10 TN11 TN12 TN13 TN14 TN15 TN16 TN17 TN18 TN19 TN20
+ PH_P SP1 SP2 SP3 SP4 SP5 SP6 SP7 SP8 SP9 SP10 SP11 SP12 SP13 SP14 SP15 SP16 SP17 SP18 SP19 SP20
+ PH_N SN1 SN2 SN3 SN4 SN5 SN6 SN7 SN8 SN9 SN10 SN11 SN12 SN13 SN14 SN15 SN16 SN17 SN18 SN19 SN20
+ VSS vcoadc_wires
.ends vcoadc
