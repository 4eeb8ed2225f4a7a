* The converter logic in ngspice through d_cosim, with its bridges
* The deck defines the model logic, which names the compiled build.
.subckt vcoadc_digital
+ SP0 SP1 SP2 SP3 SP4 SP5 SP6 SP7 SP8 SP9 SP10 SP11 SP12 SP13 SP14 SP15 SP16 SP17 SP18 SP19 SP20
+ SN0 SN1 SN2 SN3 SN4 SN5 SN6 SN7 SN8 SN9 SN10 SN11 SN12 SN13 SN14 SN15 SN16 SN17 SN18 SN19 SN20
+ CLK RST_N MODE SETTLE_L MODE_L HOLD_L VALID CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 VDDD

* The bridges default to 1 ns, as long as an HR tap delay. We set them far
* below it, so the logic sees each tap and CLK when they cross the threshold.
.model to_digital adc_bridge in_low={0.3*vddd} in_high={0.7*vddd} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vddd} t_rise=50p t_fall=50p

abridge [SP0 SP1 SP2 SP3 SP4 SP5 SP6 SP7 SP8 SP9 SP10 SP11 SP12 SP13 SP14 SP15 SP16 SP17 SP18 SP19 SP20
+ SN0 SN1 SN2 SN3 SN4 SN5 SN6 SN7 SN8 SN9 SN10 SN11 SN12 SN13 SN14 SN15 SN16 SN17 SN18 SN19 SN20
+ CLK RST_N MODE]
+ [SP0_D SP1_D SP2_D SP3_D SP4_D SP5_D SP6_D SP7_D SP8_D SP9_D SP10_D SP11_D SP12_D SP13_D SP14_D SP15_D SP16_D SP17_D SP18_D SP19_D SP20_D
+ SN0_D SN1_D SN2_D SN3_D SN4_D SN5_D SN6_D SN7_D SN8_D SN9_D SN10_D SN11_D SN12_D SN13_D SN14_D SN15_D SN16_D SN17_D SN18_D SN19_D SN20_D
+ CLK_D RST_N_D MODE_D] to_digital

* din[44:0] and dout[12:0], most significant bit first
alogic [RST_N_D MODE_D CLK_D
+ SN20_D SN19_D SN18_D SN17_D SN16_D SN15_D SN14_D SN13_D SN12_D SN11_D SN10_D SN9_D SN8_D SN7_D SN6_D SN5_D SN4_D SN3_D SN2_D SN1_D SN0_D
+ SP20_D SP19_D SP18_D SP17_D SP16_D SP15_D SP14_D SP13_D SP12_D SP11_D SP10_D SP9_D SP8_D SP7_D SP6_D SP5_D SP4_D SP3_D SP2_D SP1_D SP0_D]
+ [HOLD_D MODE_A_D SETTLE_D VALID_D CODE8_D CODE7_D CODE6_D CODE5_D CODE4_D CODE3_D CODE2_D CODE1_D CODE0_D] logic

aout [HOLD_D MODE_A_D SETTLE_D VALID_D CODE8_D CODE7_D CODE6_D CODE5_D CODE4_D CODE3_D CODE2_D CODE1_D CODE0_D]
+ [HOLD_L MODE_L SETTLE_L VALID CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0] to_analog
.ends vcoadc_digital
