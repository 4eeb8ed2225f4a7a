* The converter logic in ngspice through d_cosim, with its bridges
* The deck defines the model logic, which names the compiled build.
.subckt vcoadc_digital
+ QP0 QP1 QP2 QP3 QP4 QP5 QP6 QP7 QP8 QP9 QP10 QP11 QP12 QP13 QP14 QP15 QP16 QP17 QP18 QP19 QP20 QP21 QP22 QP23 QP24
+ QN0 QN1 QN2 QN3 QN4 QN5 QN6 QN7 QN8 QN9 QN10 QN11 QN12 QN13 QN14 QN15 QN16 QN17 QN18 QN19 QN20 QN21 QN22 QN23 QN24
+ CLK RST_N MODE SETTLE_L MODE_L VALID CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 VDDD

.model to_digital adc_bridge in_low={0.3*vddd} in_high={0.7*vddd}
.model to_analog dac_bridge out_low=0 out_high={vddd} t_rise=0.2n t_fall=0.2n

abridge [QP0 QP1 QP2 QP3 QP4 QP5 QP6 QP7 QP8 QP9 QP10 QP11 QP12 QP13 QP14 QP15 QP16 QP17 QP18 QP19 QP20 QP21 QP22 QP23 QP24
+ QN0 QN1 QN2 QN3 QN4 QN5 QN6 QN7 QN8 QN9 QN10 QN11 QN12 QN13 QN14 QN15 QN16 QN17 QN18 QN19 QN20 QN21 QN22 QN23 QN24
+ CLK RST_N MODE]
+ [QP0_D QP1_D QP2_D QP3_D QP4_D QP5_D QP6_D QP7_D QP8_D QP9_D QP10_D QP11_D QP12_D QP13_D QP14_D QP15_D QP16_D QP17_D QP18_D QP19_D QP20_D QP21_D QP22_D QP23_D QP24_D
+ QN0_D QN1_D QN2_D QN3_D QN4_D QN5_D QN6_D QN7_D QN8_D QN9_D QN10_D QN11_D QN12_D QN13_D QN14_D QN15_D QN16_D QN17_D QN18_D QN19_D QN20_D QN21_D QN22_D QN23_D QN24_D
+ CLK_D RST_N_D MODE_D] to_digital

* din[52:0] and dout[10:0], most significant bit first
alogic [RST_N_D MODE_D CLK_D
+ QN24_D QN23_D QN22_D QN21_D QN20_D QN19_D QN18_D QN17_D QN16_D QN15_D QN14_D QN13_D QN12_D QN11_D QN10_D QN9_D QN8_D QN7_D QN6_D QN5_D QN4_D QN3_D QN2_D QN1_D QN0_D
+ QP24_D QP23_D QP22_D QP21_D QP20_D QP19_D QP18_D QP17_D QP16_D QP15_D QP14_D QP13_D QP12_D QP11_D QP10_D QP9_D QP8_D QP7_D QP6_D QP5_D QP4_D QP3_D QP2_D QP1_D QP0_D]
+ [MODE_A_D SETTLE_D VALID_D CODE7_D CODE6_D CODE5_D CODE4_D CODE3_D CODE2_D CODE1_D CODE0_D] logic

aout [MODE_A_D SETTLE_D VALID_D CODE7_D CODE6_D CODE5_D CODE4_D CODE3_D CODE2_D CODE1_D CODE0_D]
+ [MODE_L SETTLE_L VALID CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0] to_analog
.ends vcoadc_digital
