Converter logic through its glue and d_cosim, walking-one smoke run
* Run from build/logic after 'make logic', on the short-settle build (8 HR and 4 LP clocks,
* HOLD falling one clock before SETTLE)

.param vddd = 1.2
.param period = 195.3125n

.include ../../benches/logic_glue.sp
.model logic d_cosim simulation="ivlng" sim_args=["vcoadc_logic_short.vvp"] delay=10p

vdd vddd 0 {vddd}
vclk clk 0 pulse(0 {vddd} 0 0.1n 0.1n {period/2-0.1n} {period})

* Released after clock 2, pulsed low from clock 370 to 372
vrst rst_n 0 pwl(0 0 488.281n 0 488.381n {vddd} 72363.281n {vddd} 72363.381n 0 72753.906n 0 72754.006n {vddd})

* HR from the start, LP after clock 395
vmode mode 0 pwl(0 {vddd} 77246.094n {vddd} 77246.194n 0)

* Taps held at ring states between flips. Both rings start one tap event
* before PH rises. Walk 1 flips SP0 to SP20, then SN0 to SN20, one tap every
* four clocks from clock 24 and back two clocks later. Clock 192 moves ring N
* eleven events on, to ten past PH_N's rising edge, and walk 2 repeats walk 1
* there, so each tap of N moves CODE by a different pair of amounts than the
* taps of P. The decoder counts ones, so taps of one ring with the same
* parity and in the same half (1 to 10 or 12 to 20) move CODE alike, and a
* swap among them would change no output. Four pulses on SP0 between clocks
* 402 and 403 move ring P on by four periods, so CODE reads -168 once, the
* one code of the run whose CODE8 and CODE7 differ.
vsp0 sp0 0 pwl(0 0 4785.156n 0 4785.256n {vddd} 5175.781n {vddd} 5175.881n 0 38378.906n 0 38379.006n {vddd} 38769.531n {vddd} 38769.631n 0
+ 78554.688n 0 78554.788n {vddd} 78569.688n {vddd} 78569.788n 0 78584.688n 0 78584.788n {vddd} 78599.688n {vddd} 78599.788n 0
+ 78614.688n 0 78614.788n {vddd} 78629.688n {vddd} 78629.788n 0 78644.688n 0 78644.788n {vddd} 78659.688n {vddd} 78659.788n 0)
vsp1 sp1 0 pwl(0 {vddd} 5566.406n {vddd} 5566.506n 0 5957.031n 0 5957.131n {vddd} 39160.156n {vddd} 39160.256n 0 39550.781n 0 39550.881n {vddd})
vsp2 sp2 0 pwl(0 0 6347.656n 0 6347.756n {vddd} 6738.281n {vddd} 6738.381n 0 39941.406n 0 39941.506n {vddd} 40332.031n {vddd} 40332.131n 0)
vsp3 sp3 0 pwl(0 {vddd} 7128.906n {vddd} 7129.006n 0 7519.531n 0 7519.631n {vddd} 40722.656n {vddd} 40722.756n 0 41113.281n 0 41113.381n {vddd})
vsp4 sp4 0 pwl(0 0 7910.156n 0 7910.256n {vddd} 8300.781n {vddd} 8300.881n 0 41503.906n 0 41504.006n {vddd} 41894.531n {vddd} 41894.631n 0)
vsp5 sp5 0 pwl(0 {vddd} 8691.406n {vddd} 8691.506n 0 9082.031n 0 9082.131n {vddd} 42285.156n {vddd} 42285.256n 0 42675.781n 0 42675.881n {vddd})
vsp6 sp6 0 pwl(0 0 9472.656n 0 9472.756n {vddd} 9863.281n {vddd} 9863.381n 0 43066.406n 0 43066.506n {vddd} 43457.031n {vddd} 43457.131n 0)
vsp7 sp7 0 pwl(0 {vddd} 10253.906n {vddd} 10254.006n 0 10644.531n 0 10644.631n {vddd} 43847.656n {vddd} 43847.756n 0 44238.281n 0 44238.381n {vddd})
vsp8 sp8 0 pwl(0 0 11035.156n 0 11035.256n {vddd} 11425.781n {vddd} 11425.881n 0 44628.906n 0 44629.006n {vddd} 45019.531n {vddd} 45019.631n 0)
vsp9 sp9 0 pwl(0 {vddd} 11816.406n {vddd} 11816.506n 0 12207.031n 0 12207.131n {vddd} 45410.156n {vddd} 45410.256n 0 45800.781n 0 45800.881n {vddd})
vsp10 sp10 0 pwl(0 0 12597.656n 0 12597.756n {vddd} 12988.281n {vddd} 12988.381n 0 46191.406n 0 46191.506n {vddd} 46582.031n {vddd} 46582.131n 0)
vsp11 sp11 0 pwl(0 {vddd} 13378.906n {vddd} 13379.006n 0 13769.531n 0 13769.631n {vddd} 46972.656n {vddd} 46972.756n 0 47363.281n 0 47363.381n {vddd})
vsp12 sp12 0 pwl(0 0 14160.156n 0 14160.256n {vddd} 14550.781n {vddd} 14550.881n 0 47753.906n 0 47754.006n {vddd} 48144.531n {vddd} 48144.631n 0)
vsp13 sp13 0 pwl(0 {vddd} 14941.406n {vddd} 14941.506n 0 15332.031n 0 15332.131n {vddd} 48535.156n {vddd} 48535.256n 0 48925.781n 0 48925.881n {vddd})
vsp14 sp14 0 pwl(0 0 15722.656n 0 15722.756n {vddd} 16113.281n {vddd} 16113.381n 0 49316.406n 0 49316.506n {vddd} 49707.031n {vddd} 49707.131n 0)
vsp15 sp15 0 pwl(0 {vddd} 16503.906n {vddd} 16504.006n 0 16894.531n 0 16894.631n {vddd} 50097.656n {vddd} 50097.756n 0 50488.281n 0 50488.381n {vddd})
vsp16 sp16 0 pwl(0 0 17285.156n 0 17285.256n {vddd} 17675.781n {vddd} 17675.881n 0 50878.906n 0 50879.006n {vddd} 51269.531n {vddd} 51269.631n 0)
vsp17 sp17 0 pwl(0 {vddd} 18066.406n {vddd} 18066.506n 0 18457.031n 0 18457.131n {vddd} 51660.156n {vddd} 51660.256n 0 52050.781n 0 52050.881n {vddd})
vsp18 sp18 0 pwl(0 0 18847.656n 0 18847.756n {vddd} 19238.281n {vddd} 19238.381n 0 52441.406n 0 52441.506n {vddd} 52832.031n {vddd} 52832.131n 0)
vsp19 sp19 0 pwl(0 {vddd} 19628.906n {vddd} 19629.006n 0 20019.531n 0 20019.631n {vddd} 53222.656n {vddd} 53222.756n 0 53613.281n 0 53613.381n {vddd})
vsp20 sp20 0 pwl(0 0 20410.156n 0 20410.256n {vddd} 20800.781n {vddd} 20800.881n 0 54003.906n 0 54004.006n {vddd} 54394.531n {vddd} 54394.631n 0)
vsn0 sn0 0 pwl(0 0 21191.406n 0 21191.506n {vddd} 21582.031n {vddd} 21582.131n 0 37597.656n 0 37597.756n {vddd} 54785.156n {vddd} 54785.256n 0 55175.781n 0 55175.881n {vddd})
vsn1 sn1 0 pwl(0 {vddd} 21972.656n {vddd} 21972.756n 0 22363.281n 0 22363.381n {vddd} 37597.656n {vddd} 37597.756n 0 55566.406n 0 55566.506n {vddd} 55957.031n {vddd} 55957.131n 0)
vsn2 sn2 0 pwl(0 0 22753.906n 0 22754.006n {vddd} 23144.531n {vddd} 23144.631n 0 37597.656n 0 37597.756n {vddd} 56347.656n {vddd} 56347.756n 0 56738.281n 0 56738.381n {vddd})
vsn3 sn3 0 pwl(0 {vddd} 23535.156n {vddd} 23535.256n 0 23925.781n 0 23925.881n {vddd} 37597.656n {vddd} 37597.756n 0 57128.906n 0 57129.006n {vddd} 57519.531n {vddd} 57519.631n 0)
vsn4 sn4 0 pwl(0 0 24316.406n 0 24316.506n {vddd} 24707.031n {vddd} 24707.131n 0 37597.656n 0 37597.756n {vddd} 57910.156n {vddd} 57910.256n 0 58300.781n 0 58300.881n {vddd})
vsn5 sn5 0 pwl(0 {vddd} 25097.656n {vddd} 25097.756n 0 25488.281n 0 25488.381n {vddd} 37597.656n {vddd} 37597.756n 0 58691.406n 0 58691.506n {vddd} 59082.031n {vddd} 59082.131n 0)
vsn6 sn6 0 pwl(0 0 25878.906n 0 25879.006n {vddd} 26269.531n {vddd} 26269.631n 0 37597.656n 0 37597.756n {vddd} 59472.656n {vddd} 59472.756n 0 59863.281n 0 59863.381n {vddd})
vsn7 sn7 0 pwl(0 {vddd} 26660.156n {vddd} 26660.256n 0 27050.781n 0 27050.881n {vddd} 37597.656n {vddd} 37597.756n 0 60253.906n 0 60254.006n {vddd} 60644.531n {vddd} 60644.631n 0)
vsn8 sn8 0 pwl(0 0 27441.406n 0 27441.506n {vddd} 27832.031n {vddd} 27832.131n 0 37597.656n 0 37597.756n {vddd} 61035.156n {vddd} 61035.256n 0 61425.781n 0 61425.881n {vddd})
vsn9 sn9 0 pwl(0 {vddd} 28222.656n {vddd} 28222.756n 0 28613.281n 0 28613.381n {vddd} 37597.656n {vddd} 37597.756n 0 61816.406n 0 61816.506n {vddd} 62207.031n {vddd} 62207.131n 0)
vsn10 sn10 0 pwl(0 0 29003.906n 0 29004.006n {vddd} 29394.531n {vddd} 29394.631n 0 37597.656n 0 37597.756n {vddd} 62597.656n {vddd} 62597.756n 0 62988.281n 0 62988.381n {vddd})
vsn11 sn11 0 pwl(0 {vddd} 29785.156n {vddd} 29785.256n 0 30175.781n 0 30175.881n {vddd} 63378.906n {vddd} 63379.006n 0 63769.531n 0 63769.631n {vddd})
vsn12 sn12 0 pwl(0 0 30566.406n 0 30566.506n {vddd} 30957.031n {vddd} 30957.131n 0 64160.156n 0 64160.256n {vddd} 64550.781n {vddd} 64550.881n 0)
vsn13 sn13 0 pwl(0 {vddd} 31347.656n {vddd} 31347.756n 0 31738.281n 0 31738.381n {vddd} 64941.406n {vddd} 64941.506n 0 65332.031n 0 65332.131n {vddd})
vsn14 sn14 0 pwl(0 0 32128.906n 0 32129.006n {vddd} 32519.531n {vddd} 32519.631n 0 65722.656n 0 65722.756n {vddd} 66113.281n {vddd} 66113.381n 0)
vsn15 sn15 0 pwl(0 {vddd} 32910.156n {vddd} 32910.256n 0 33300.781n 0 33300.881n {vddd} 66503.906n {vddd} 66504.006n 0 66894.531n 0 66894.631n {vddd})
vsn16 sn16 0 pwl(0 0 33691.406n 0 33691.506n {vddd} 34082.031n {vddd} 34082.131n 0 67285.156n 0 67285.256n {vddd} 67675.781n {vddd} 67675.881n 0)
vsn17 sn17 0 pwl(0 {vddd} 34472.656n {vddd} 34472.756n 0 34863.281n 0 34863.381n {vddd} 68066.406n {vddd} 68066.506n 0 68457.031n 0 68457.131n {vddd})
vsn18 sn18 0 pwl(0 0 35253.906n 0 35254.006n {vddd} 35644.531n {vddd} 35644.631n 0 68847.656n 0 68847.756n {vddd} 69238.281n {vddd} 69238.381n 0)
vsn19 sn19 0 pwl(0 {vddd} 36035.156n {vddd} 36035.256n 0 36425.781n 0 36425.881n {vddd} 69628.906n {vddd} 69629.006n 0 70019.531n 0 70019.631n {vddd})
vsn20 sn20 0 pwl(0 0 36816.406n 0 36816.506n {vddd} 37207.031n {vddd} 37207.131n 0 70410.156n 0 70410.256n {vddd} 70800.781n {vddd} 70800.881n 0)

xlogic
+ sp0 sp1 sp2 sp3 sp4 sp5 sp6 sp7 sp8 sp9 sp10 sp11 sp12 sp13 sp14 sp15 sp16 sp17 sp18 sp19 sp20
+ sn0 sn1 sn2 sn3 sn4 sn5 sn6 sn7 sn8 sn9 sn10 sn11 sn12 sn13 sn14 sn15 sn16 sn17 sn18 sn19 sn20
+ clk rst_n mode settle mode_a hold valid c0 c1 c2 c3 c4 c5 c6 c7 c8 vddd vcoadc_digital

.control
set num_threads=1
save mode_a settle hold valid c0 c1 c2 c3 c4 c5 c6 c7 c8
tran 48.828125n 80.078125u

* Outputs a quarter period after each clock edge. The edge times below
* are read on the same grid, to a quarter period.
linearize mode_a settle hold valid c0 c1 c2 c3 c4 c5 c6 c7 c8
meas tran mode_a_rise when v(mode_a)=0.6 rise=1
meas tran settle_fall when v(settle)=0.6 fall=1
meas tran hold_fall when v(hold)=0.6 fall=1
meas tran valid_rise when v(valid)=0.6 rise=1
let code = (c0 gt 0.6) + 2*(c1 gt 0.6) + 4*(c2 gt 0.6) + 8*(c3 gt 0.6) + 16*(c4 gt 0.6) + 32*(c5 gt 0.6) + 64*(c6 gt 0.6) + 128*(c7 gt 0.6) - 256*(c8 gt 0.6)

* CODE three clocks after each flip and three clocks after its return, and
* the tap input flipped (SP0 to SP20 are 0 to 20, SN0 to SN20 are 21 to 41).
* Slot 42 moves ring N and is no tap's own.
compose flip_code values 1 1 1 1 1 1 1 1 1 1 1 (-19) (-1) (-1) (-1) (-1) (-1) (-1) (-1) (-1) (-1) (-1) (-1) (-1) (-1) (-1) (-1) (-1) (-1) (-1) (-1) (-1) 19 1 1 1 1 1 1 1 1 1 (-11) 1 1 1 1 1 1 1 1 1 1 1 (-19) (-1) (-1) (-1) (-1) (-1) (-1) (-1) (-1) (-1) (-21) 1 1 1 1 1 1 1 1 1 1 (-1) (-1) (-1) (-1) (-1) (-1) (-1) (-1) (-1) (-1)
compose return_code values 41 (-1) (-1) (-1) (-1) (-1) (-1) (-1) (-1) (-1) (-1) 19 1 1 1 1 1 1 1 1 1 (-41) 1 1 1 1 1 1 1 1 1 1 (-19) (-1) (-1) (-1) (-1) (-1) (-1) (-1) (-1) (-1) 0 41 (-1) (-1) (-1) (-1) (-1) (-1) (-1) (-1) (-1) (-1) 19 1 1 1 1 1 1 1 1 1 (-21) (-1) (-1) (-1) (-1) (-1) (-1) (-1) (-1) (-1) (-1) 1 1 1 1 1 1 1 1 1 1
compose slot_input values 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 (-1) 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41

* Tap walks
let walk_errors = 0
let input_passes = vector(42) * 0
let slot = 0
while slot < 85
  let n = 24 + 4*slot
  let fine = (code[4*(n+3)+1] eq flip_code[slot]) & (code[4*(n+5)+1] eq return_code[slot])
  let fine = fine & (code[4*(n+4)+1] eq 0) & (code[4*(n+6)+1] eq 0)
  let input = slot_input[slot]
  if fine
    if input ge 0
      let input_passes[input] = input_passes[input] + 1
    end
  else
    let walk_errors = walk_errors + 1
  end
  let slot = slot + 1
end
let taps_passed = mean(input_passes eq 2) * 42

* Control inputs on every clock, and CODE outside the walks. After the reset
* pulse, CODE shows the two rings' phases once, 41 - 52 = -11, since RST_N
* also clears the period counters. The SP0 pulses give 168 = -168 mod 336.
let control_errors = 0
let n = 0
while n < 409
  let want_mode = ((n ge 7) & (n le 370)) | ((n ge 377) & (n le 397))
  let want_settle = (n le 14) | ((n ge 371) & (n le 384)) | ((n ge 398) & (n le 401))
  let want_hold = (n le 13) | ((n ge 371) & (n le 383)) | ((n ge 398) & (n le 400))
  let want_valid = ((n ge 19) & (n le 370)) | ((n ge 389) & (n le 397)) | (n ge 406)
  let want_code = -11 * (n eq 377) - 168 * (n eq 405)
  let i = 4*n + 1
  let fine = ((mode_a[i] gt 0.6) eq want_mode) & ((settle[i] gt 0.6) eq want_settle) & ((valid[i] gt 0.6) eq want_valid)
  let fine = fine & ((hold[i] gt 0.6) eq want_hold)
  if (n lt 27) | (n gt 366)
    let fine = fine & (code[i] eq want_code)
  end
  if not fine
    let control_errors = control_errors + 1
  end
  let n = n + 1
end

* Clocks counted from the first edge after release: 2 of reset synchroniser
* and 3 of mode synchroniser to MODE_A, 8 more to SETTLE falling, 4 to VALID.
* HOLD falls one clock before SETTLE.
* A failed measure leaves its vector undefined, so no pass line is printed.
let period = 195.3125e-9
let first_edge = 3*period
let mode_clocks = (mode_a_rise - first_edge) / period + 1
let settle_clocks = (settle_fall - first_edge) / period + 1
let valid_clocks = (valid_rise - first_edge) / period + 1
let hold_clocks = (hold_fall - first_edge) / period + 1
let pass = (abs(mode_clocks - 5) lt 0.5) & (abs(settle_clocks - 13) lt 0.5) & (abs(valid_clocks - 17) lt 0.5)
let pass = pass & (abs(hold_clocks - 12) lt 0.5) & (walk_errors eq 0) & (taps_passed eq 42) & (control_errors eq 0)
echo smoke_clocks = $&mode_clocks $&settle_clocks $&valid_clocks
echo smoke_hold_clocks = $&hold_clocks
echo smoke_taps_passed = $&taps_passed
echo smoke_walk_errors = $&walk_errors
echo smoke_control_errors = $&control_errors
echo smoke_pass = $&pass
.endc

.end
