* vcoadc_analog: the converter's analog part with each tap loaded by its shifter
* inputs and wire, for benches that leave the shifters and the logic out
.subckt vcoadc_analog INP INN IREF SETTLE_L MODE_L HOLD_L
+ TP0 TP1 TP2 TP3 TP4 TP5 TP6 TP7 TP8 TP9 TP10 TP11 TP12 TP13 TP14 TP15 TP16 TP17 TP18 TP19 TP20
+ TN0 TN1 TN2 TN3 TN4 TN5 TN6 TN7 TN8 TN9 TN10 TN11 TN12 TN13 TN14 TN15 TN16 TN17 TN18 TN19 TN20
+ VRP VRN VDDA VDDD VSS

xfront INP INN IREF SETTLE_L MODE_L HOLD_L
+ TP0 TP1 TP2 TP3 TP4 TP5 TP6 TP7 TP8 TP9 TP10 TP11 TP12 TP13 TP14 TP15 TP16 TP17 TP18 TP19 TP20
+ TN0 TN1 TN2 TN3 TN4 TN5 TN6 TN7 TN8 TN9 TN10 TN11 TN12 TN13 TN14 TN15 TN16 TN17 TN18 TN19 TN20
+ VRP VRN VDDA VDDD VSS vcoadc_front

* tap loads
xloadp
+ TP0 TP1 TP2 TP3 TP4 TP5 TP6 TP7 TP8 TP9 TP10 TP11 TP12 TP13 TP14 TP15 TP16 TP17 TP18 TP19 TP20
+ VDDD VSS ring_shifter_load
xloadn
+ TN0 TN1 TN2 TN3 TN4 TN5 TN6 TN7 TN8 TN9 TN10 TN11 TN12 TN13 TN14 TN15 TN16 TN17 TN18 TN19 TN20
+ VDDD VSS ring_shifter_load

* gate routes from the pads, as in the whole converter's wire loads
cgp INP VSS 20f
cgn INN VSS 20f
.ends vcoadc_analog
