sampler: sampler at 5.12 MHz and phase counter at 35 MHz, both clocked through kit buffers

.param f_clk=5.12e6 f_ph=35e6 t_setup=20n t_edge=0.3n
.param t_clk='1/f_clk'
.csparam f_clk={f_clk}
.csparam f_ph={f_ph}
.csparam vddd_level={vddd}

* supply from a ramp, so the latches start from a real power-up
vddd vddd 0 pwl(0 0 5n {vddd})

* sampler clock, first rising edge at one period
vclk clk_src 0 pulse(0 {vddd} {t_clk} {t_edge} {t_edge} {0.5*t_clk-t_edge} {t_clk})
xbclk clk clk_src vddd 0 sg13g2_buf_1

* data 1 0 1 1 0 0 1 0 for edges 1 to 8, each bit set 20 ns before its edge
vd d_src 0 pwl(0 0
+ {1*t_clk-t_setup} 0 {1*t_clk-t_setup+t_edge} {vddd}
+ {2*t_clk-t_setup} {vddd} {2*t_clk-t_setup+t_edge} 0
+ {3*t_clk-t_setup} 0 {3*t_clk-t_setup+t_edge} {vddd}
+ {5*t_clk-t_setup} {vddd} {5*t_clk-t_setup+t_edge} 0
+ {7*t_clk-t_setup} 0 {7*t_clk-t_setup+t_edge} {vddd}
+ {8*t_clk-t_setup} {vddd} {8*t_clk-t_setup+t_edge} 0)
xbd d d_src vddd 0 sg13g2_buf_1
xsmp d clk q vddd 0 sampler

* the resampling register's input and wire
xbq q_next q vddd 0 sg13g2_buf_1
cwq q 0 5f

* phase counter on a 35 MHz tap, its outputs loaded by their samplers
vph ph_src 0 pulse(0 {vddd} {1/f_ph} 0.2n 0.2n {0.5/f_ph-0.2n} {1/f_ph})
xbph ph ph_src vddd 0 sg13g2_buf_1
xtog ph r0 r1 f0 f1 vddd 0 toggle
xsr0 r0 clk qr0 vddd 0 sampler
xsr1 r1 clk qr1 vddd 0 sampler
xsf0 f0 clk qf0 vddd 0 sampler
xsf1 f1 clk qf1 vddd 0 sampler
cwr0 r0 0 5f
cwr1 r1 0 5f
cwf0 f0 0 5f
cwf1 f1 0 5f

.option method=gear reltol=1e-3 abstol=1e-11 chgtol=1e-15
.control
set num_threads=1
save v(clk) v(q) v(r0) v(r1) v(f0) v(f1)
let t_stop = 8.6/f_clk
tran 0.2n $&t_stop

* clock-to-Q at edge 3 (Q rises) and edge 5 (Q falls)
let half = vddd_level/2
let t3 = 2.9/f_clk
let t5 = 4.9/f_clk
meas tran clk_rise3 when v(clk)=$&half rise=1 td=$&t3
meas tran q_rise3 when v(q)=$&half rise=1 td=$&t3
meas tran clk_rise5 when v(clk)=$&half rise=1 td=$&t5
meas tran q_fall5 when v(q)=$&half fall=1 td=$&t5
let q_rise_ns = (q_rise3 - clk_rise3)*1e9
let q_fall_ns = (q_fall5 - clk_rise5)*1e9
let clk_to_q_ns = q_rise_ns
if q_fall_ns > q_rise_ns
  let clk_to_q_ns = q_fall_ns
end
echo "clk_to_q_ns = $&clk_to_q_ns"

* resample on a uniform grid so that samples can be read by index
linearize v(q) v(r0) v(r1) v(f0) v(f1)
let step = 0.2e-9
let half = vddd_level/2
let bits = vector(9)
let bits[1] = 1
let bits[2] = 0
let bits[3] = 1
let bits[4] = 1
let bits[5] = 0
let bits[6] = 0
let bits[7] = 1
let bits[8] = 0

* sampler: Q must hold each bit by half a period after its edge
let sampler_errors = 0
let n = 1
while n < 9
  let i = floor((n + 0.5)/f_clk/step)
  let level = v(q)[i]
  let want = bits[n]*vddd_level
  if abs(level - want) gt 0.2*vddd_level
    let sampler_errors = sampler_errors + 1
  end
  let n = n + 1
end

* counter: R0 toggles on each PH rise, R1 on each R0 rise, F copies R after each PH fall
let toggle_errors = 0
let last_edge = floor(8.5*f_ph/f_clk) - 1
let k = 3
while k < last_edge
  let i_now = floor((k + 0.25)/f_ph/step)
  let i_before = floor((k - 0.75)/f_ph/step)
  let i_fall = floor((k + 0.75)/f_ph/step)
  let r0_now = v(r0)[i_now] gt half
  let r0_before = v(r0)[i_before] gt half
  let r1_now = v(r1)[i_now] gt half
  let r1_before = v(r1)[i_before] gt half
  let f0_now = v(f0)[i_fall] gt half
  let f1_now = v(f1)[i_fall] gt half
  let r0_rose = r0_now * (1 - r0_before)
  if r0_now eq r0_before
    let toggle_errors = toggle_errors + 1
  end
  if abs(r1_now - r1_before) ne r0_rose
    let toggle_errors = toggle_errors + 1
  end
  if f0_now ne r0_now
    let toggle_errors = toggle_errors + 1
  end
  if f1_now ne r1_now
    let toggle_errors = toggle_errors + 1
  end
  let k = k + 1
end

echo "sampler_errors = $&sampler_errors"
echo "toggle_errors = $&toggle_errors"
.endc
.end
