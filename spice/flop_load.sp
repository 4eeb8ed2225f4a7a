* D-pin load of the sampling register's kit flip-flops (sg13g2_dfrbp_1, 1.55 fF typical)
.subckt vcoadc_flop_load
+ PH_P SP1 SP2 SP3 SP4 SP5 SP6 SP7 SP8 SP9 SP10 SP11 SP12 SP13 SP14 SP15 SP16 SP17 SP18 SP19 SP20
+ PH_N SN1 SN2 SN3 SN4 SN5 SN6 SN7 SN8 SN9 SN10 SN11 SN12 SN13 SN14 SN15 SN16 SN17 SN18 SN19 SN20
+ VSS

* channel P
* tap 0 also clocks the three rising-edge period-counter flip-flops (2.80 fF each)
* and the inverter of the falling-edge copy (2.87 fF)
cdP0 PH_P VSS 12.8f
cdP1 SP1 VSS 1.55f
cdP2 SP2 VSS 1.55f
cdP3 SP3 VSS 1.55f
cdP4 SP4 VSS 1.55f
cdP5 SP5 VSS 1.55f
cdP6 SP6 VSS 1.55f
cdP7 SP7 VSS 1.55f
cdP8 SP8 VSS 1.55f
cdP9 SP9 VSS 1.55f
cdP10 SP10 VSS 1.55f
cdP11 SP11 VSS 1.55f
cdP12 SP12 VSS 1.55f
cdP13 SP13 VSS 1.55f
cdP14 SP14 VSS 1.55f
cdP15 SP15 VSS 1.55f
cdP16 SP16 VSS 1.55f
cdP17 SP17 VSS 1.55f
cdP18 SP18 VSS 1.55f
cdP19 SP19 VSS 1.55f
cdP20 SP20 VSS 1.55f

* channel N
cdN0 PH_N VSS 12.8f
cdN1 SN1 VSS 1.55f
cdN2 SN2 VSS 1.55f
cdN3 SN3 VSS 1.55f
cdN4 SN4 VSS 1.55f
cdN5 SN5 VSS 1.55f
cdN6 SN6 VSS 1.55f
cdN7 SN7 VSS 1.55f
cdN8 SN8 VSS 1.55f
cdN9 SN9 VSS 1.55f
cdN10 SN10 VSS 1.55f
cdN11 SN11 VSS 1.55f
cdN12 SN12 VSS 1.55f
cdN13 SN13 VSS 1.55f
cdN14 SN14 VSS 1.55f
cdN15 SN15 VSS 1.55f
cdN16 SN16 VSS 1.55f
cdN17 SN17 VSS 1.55f
cdN18 SN18 VSS 1.55f
cdN19 SN19 VSS 1.55f
cdN20 SN20 VSS 1.55f
.ends vcoadc_flop_load
