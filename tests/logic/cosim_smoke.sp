Converter logic inside ngspice through d_cosim, smoke run
* Run from build/logic after 'make logic', which builds the short-settle variant
* (8 HR clocks). The P counter bits count down once a clock, as a ring running
* one period per clock would, with all taps low, so CODE settles at 42.

.param period = 195.3125n
.param release = 0.5u

.model logic d_cosim simulation="ivlng" sim_args=["vcoadc_logic_short.vvp"]
.model to_digital adc_bridge in_low=0.4 in_high=0.8
.model to_analog dac_bridge out_low=0 out_high=1.2
.model low d_pulldown

* Stimulus
vclk clk 0 pulse(0 1.2 0 1n 1n {period/2-1n} {period})
vrst rst 0 pwl(0 0 {release} 0 {release+1n} 1.2)
vmode mode 0 dc 1.2
vr0 r0 0 pulse(0 1.2 {period+20n} 1n 1n {period-1n} {2*period})
vr1 r1 0 pulse(0 1.2 {period+20n} 1n 1n {2*period-1n} {4*period})
abridge [clk rst mode r0 r1] [clk_d rst_d mode_d r0_d r1_d] to_digital
alow lo low

* din[52:0] = RST_N, MODE, CLK, QN[24:0], QP[24:0], most significant bit first
adut [rst_d mode_d clk_d
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ lo lo r1_d r0_d lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo]
+ [mode_a_d settle_d valid_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d] logic
aout [mode_a_d settle_d valid_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d]
+ [mode_a settle valid c7 c6 c5 c4 c3 c2 c1 c0] to_analog

.control
set num_threads=1
save clk mode_a settle valid c7 c6 c5 c4 c3 c2 c1 c0
tran 2n 7u

meas tran mode_a_rise when v(mode_a)=0.6 rise=1
meas tran settle_fall when v(settle)=0.6 fall=1
meas tran valid_rise when v(valid)=0.6 rise=1
meas tran b7 find v(c7) at=6.9u
meas tran b6 find v(c6) at=6.9u
meas tran b5 find v(c5) at=6.9u
meas tran b4 find v(c4) at=6.9u
meas tran b3 find v(c3) at=6.9u
meas tran b2 find v(c2) at=6.9u
meas tran b1 find v(c1) at=6.9u
meas tran b0 find v(c0) at=6.9u

* A failed measure leaves its vector undefined in this run, so the lines
* below then fail and no pass line is printed.
let code = (b0 gt 0.6) + 2*(b1 gt 0.6) + 4*(b2 gt 0.6) + 8*(b3 gt 0.6) + 16*(b4 gt 0.6) + 32*(b5 gt 0.6) + 64*(b6 gt 0.6) - 128*(b7 gt 0.6)

* Clocks counted from the first edge after release: 2 of reset synchroniser
* and 3 of mode synchroniser to MODE_A, 8 more to SETTLE falling, 4 to VALID.
let period = 195.3125e-9
let first_edge = 3*period
let mode_clocks = (mode_a_rise - first_edge) / period + 1
let settle_clocks = (settle_fall - first_edge) / period + 1
let valid_clocks = (valid_rise - first_edge) / period + 1
let valid_rise_us = valid_rise * 1e6
let pass = (abs(mode_clocks - 5) lt 0.5) and (abs(settle_clocks - 13) lt 0.5) and (abs(valid_clocks - 17) lt 0.5) and (code eq 42)
echo smoke_valid_rise_us = $&valid_rise_us
echo smoke_clocks = $&mode_clocks $&settle_clocks $&valid_clocks
echo smoke_code = $&code
echo smoke_pass = $&pass
.endc

.end
