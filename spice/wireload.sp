* Estimated wire loads outside the drawn core
.subckt vcoadc_wires GP GN CLKB
+ TP0 TP1 TP2 TP3 TP4 TP5 TP6 TP7 TP8 TP9 TP10 TP11 TP12 TP13 TP14 TP15 TP16 TP17 TP18 TP19 TP20
+ TN0 TN1 TN2 TN3 TN4 TN5 TN6 TN7 TN8 TN9 TN10 TN11 TN12 TN13 TN14 TN15 TN16 TN17 TN18 TN19 TN20
+ PH_P SP1 SP2 SP3 SP4 SP5 SP6 SP7 SP8 SP9 SP10 SP11 SP12 SP13 SP14 SP15 SP16 SP17 SP18 SP19 SP20
+ PH_N SN1 SN2 SN3 SN4 SN5 SN6 SN7 SN8 SN9 SN10 SN11 SN12 SN13 SN14 SN15 SN16 SN17 SN18 SN19 SN20
+ VSS

* gate routes from the pads
cgp GP VSS 20f
cgn GN VSS 20f

* clock spine to the sampling register, 42 flip-flops and the counters
cclk CLKB VSS 150f

* channel P taps to two shifters each, about 30 um
ctP0 TP0 VSS 10f
ctP1 TP1 VSS 10f
ctP2 TP2 VSS 10f
ctP3 TP3 VSS 10f
ctP4 TP4 VSS 10f
ctP5 TP5 VSS 10f
ctP6 TP6 VSS 10f
ctP7 TP7 VSS 10f
ctP8 TP8 VSS 10f
ctP9 TP9 VSS 10f
ctP10 TP10 VSS 10f
ctP11 TP11 VSS 10f
ctP12 TP12 VSS 10f
ctP13 TP13 VSS 10f
ctP14 TP14 VSS 10f
ctP15 TP15 VSS 10f
ctP16 TP16 VSS 10f
ctP17 TP17 VSS 10f
ctP18 TP18 VSS 10f
ctP19 TP19 VSS 10f
ctP20 TP20 VSS 10f

* channel P shifter outputs to the sampling register
csP0 PH_P VSS 5f
csP1 SP1 VSS 5f
csP2 SP2 VSS 5f
csP3 SP3 VSS 5f
csP4 SP4 VSS 5f
csP5 SP5 VSS 5f
csP6 SP6 VSS 5f
csP7 SP7 VSS 5f
csP8 SP8 VSS 5f
csP9 SP9 VSS 5f
csP10 SP10 VSS 5f
csP11 SP11 VSS 5f
csP12 SP12 VSS 5f
csP13 SP13 VSS 5f
csP14 SP14 VSS 5f
csP15 SP15 VSS 5f
csP16 SP16 VSS 5f
csP17 SP17 VSS 5f
csP18 SP18 VSS 5f
csP19 SP19 VSS 5f
csP20 SP20 VSS 5f

* channel N taps to two shifters each, about 30 um
ctN0 TN0 VSS 10f
ctN1 TN1 VSS 10f
ctN2 TN2 VSS 10f
ctN3 TN3 VSS 10f
ctN4 TN4 VSS 10f
ctN5 TN5 VSS 10f
ctN6 TN6 VSS 10f
ctN7 TN7 VSS 10f
ctN8 TN8 VSS 10f
ctN9 TN9 VSS 10f
ctN10 TN10 VSS 10f
ctN11 TN11 VSS 10f
ctN12 TN12 VSS 10f
ctN13 TN13 VSS 10f
ctN14 TN14 VSS 10f
ctN15 TN15 VSS 10f
ctN16 TN16 VSS 10f
ctN17 TN17 VSS 10f
ctN18 TN18 VSS 10f
ctN19 TN19 VSS 10f
ctN20 TN20 VSS 10f

* channel N shifter outputs to the sampling register
csN0 PH_N VSS 5f
csN1 SN1 VSS 5f
csN2 SN2 VSS 5f
csN3 SN3 VSS 5f
csN4 SN4 VSS 5f
csN5 SN5 VSS 5f
csN6 SN6 VSS 5f
csN7 SN7 VSS 5f
csN8 SN8 VSS 5f
csN9 SN9 VSS 5f
csN10 SN10 VSS 5f
csN11 SN11 VSS 5f
csN12 SN12 VSS 5f
csN13 SN13 VSS 5f
csN14 SN14 VSS 5f
csN15 SN15 VSS 5f
csN16 SN16 VSS 5f
csN17 SN17 VSS 5f
csN18 SN18 VSS 5f
csN19 SN19 VSS 5f
csN20 SN20 VSS 5f
.ends vcoadc_wires
