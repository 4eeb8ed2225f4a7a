* vco_core: both followers with their rsil and both rings, the block that is drawn;
* HOLD high holds tap 0 of each ring low
.subckt vco_core GP GN
+ TP0 TP1 TP2 TP3 TP4 TP5 TP6 TP7 TP8 TP9 TP10 TP11 TP12 TP13 TP14 TP15 TP16 TP17 TP18 TP19 TP20
+ TN0 TN1 TN2 TN3 TN4 TN5 TN6 TN7 TN8 TN9 TN10 TN11 TN12 TN13 TN14 TN15 TN16 TN17 TN18 TN19 TN20
+ VRP VRN VDDA VSS DP DN HOLD

* channel P
xfp DP GP VRP VSS follower
xrp TP0 TP1 TP2 TP3 TP4 TP5 TP6 TP7 TP8 TP9 TP10 TP11 TP12 TP13 TP14 TP15 TP16 TP17 TP18 TP19 TP20
+ VRP VSS HOLD ring

* channel N
xfn DN GN VRN VSS follower
xrn TN0 TN1 TN2 TN3 TN4 TN5 TN6 TN7 TN8 TN9 TN10 TN11 TN12 TN13 TN14 TN15 TN16 TN17 TN18 TN19 TN20
+ VRN VSS HOLD ring
.ends vco_core
