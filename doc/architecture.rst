Architecture
============

The converter reads a dual-backplate capacitive MEMS microphone straight into
two voltage-controlled ring oscillators, one for each backplate. Each ring's
phase is sampled on every clock, the first difference of the phase gives the
ring frequency over the last period, and the difference of the two channels is
the output code. The phase quantiser is a free-running integrator, so the
quantisation error is first-order shaped with no loop and no calibration.
Linearity comes from the input stage. An sg13_lv NMOS source follower drives
the ring's supply rail through an rsil resistor, and that local feedback
straightens the tuning curve.

The same rings serve both modes. In high-resolution mode (HR) the gate level
is high, each ring runs near 25 MHz and the code is sampled at 5.12 MHz for a
20 kHz band. In low-power mode (LP) the gate level is low, each ring runs near
2 MHz on a few microamperes and is sampled at 1.28 MHz for a 10 kHz band. Tap 0
of each ring, after its level shifter, also feeds the feature extractor.

Block diagram
-------------

::

            VDDA -- cascode(P), cascode(N): drains of the followers    VDDD
             |                                                   |
   INP --+-- pseudores --+-- follower(P) --rsil-- ring(P) --21 lvlshift --+  SP[20:0], PH_P
         |               |                                                |
     mic |               +-- biasgen: IREF -> LP replica, VCASC,          +--> vcoadc_f2d (logic):
         |               |   HR ladder on its own replica (HR only)       |    sampling register and
         |               |                                                |    second register, period
   INN --+-- pseudores --+-- follower(N) --rsil-- ring(N) --21 lvlshift --+    counters on PH, decode,
                                                                               mod-336 first difference,
   CLK (5.12 / 1.28 MHz) -> kit buffer -> vcoadc_f2d, vcoadc_ctrl             channel difference
   vcoadc_ctrl -> MODE_A, SETTLE, HOLD -> kit buffers -> biasgen, pseudores,  -> CODE[8:0], VALID
                                                         ring hold devices

Blocks
------

Leaf cells are xschem schematics and the levels above them are hand SPICE.
Each file holds one block.

============ =========== =========================================================================
block        kind        contents
============ =========== =========================================================================
vco_stage    xschem      ring inverter, NMOS 6.5/0.5 um and PMOS 13/0.5 um (about 10 um2 of gate)
ring         xschem      21 vco_stage, supply pin VRING, taps T0 to T20, and a 2/0.5 um NMOS
                         that holds tap 0 low while HOLD is high
follower     xschem      NMOS 30/0.5 um, body tied to source, rsil of about 1 kOhm to VRING
cascode      xschem      a copy of the follower's NMOS as its drain cascode in LP, gate on VCASC
                         and body on its source, and a 10/0.5 um PMOS bypass that BYPASS_B
                         turns on in HR
pseudores    xschem      PMOS hold from bias to gate whose current is set by the line PRBIAS,
                         a parallel hold that MODE switches in for LP, settle switch across both
biasgen      xschem      IREF into stacked NMOS diodes and back through a cascoded copy and a
                         PMOS mirror into a follower replica on NMOS and PMOS stacks (LP level),
                         an HR-only ladder from VDDA onto an HR replica of four follower copies,
                         the line PRBIAS from a 20 nA replica of the hold devices, the
                         cascode line VCASC from a PMOS source follower on the LP replica's
                         gate, and BYPASS_B from an inverter on VDDA
lvlshift     xschem      six devices: tap k pulls a node down, tap k+1 pulls it up through an
                         8:1 PMOS mirror, and an inverter drives VDDD levels
vco_core     SPICE       both followers, their resistors and both rings, the block that is drawn,
                         with each follower's drain on its own pin (DP, DN)
vcoadc       SPICE       biasgen, two pseudores, two cascodes, vco_core, 42 shifters, kit
                         buffers for the clock
                         and the logic outputs, the sampling flip-flops' input capacitance and
                         estimated wire loads (about 380 PSP devices)
vcoadc_f2d   SV          period counters on PH_P and PH_N, sampling register and second
                         register on every shifted tap and counter bit, decode, mod-336 first
                         difference, channel difference
vcoadc_ctrl  SV          reset and mode synchronisers, settle, ring hold and valid sequencing
============ =========== =========================================================================

The sampling flip-flops and period counters are kit cells placed by the flow
with the rest of the logic. Their inputs are the shifter outputs, asynchronous
to the clock, and the second register gives a metastable sample a full period
to resolve. In ngspice the logic runs inside d_cosim, and each shifter output
carries the D-pin capacitance of a kit flip-flop (1.55 fF). Tap 0 of each ring
also clocks the two counter flip-flops and the inverter of the falling-edge
copy, about 10 fF in all.

The shifter has no latch, so it has no metastable state at power-up, and both
edges of its internal node come from input devices, so its HR rise and fall
delays match without ratioing. Its price is a static current in the mirror's
diode branch while tap k+1 is high (about 0.14 uA at typical and 0.41 uA at
fast in LP).

Ports
-----

============== ========= ================================================================
port           direction description
============== ========= ================================================================
VDDA           supply    analog, 1.08 to 1.32 V (bias, followers, rings)
VDDD           supply    digital, same range (shifters, logic)
VSS            supply    ground
INP, INN       analog    backplates, DC set by the converter
IREF           analog    0.5 uA reference current sourced from VDDA (a PMOS mirror output)
MODE           digital   1 selects HR, asynchronous
CLK            digital   5.12 MHz in HR, 1.28 MHz in LP
RST_N          digital   asynchronous reset, low until VDDA and VDDD are within range
CODE[8:0]      digital   signed code, -168 to 167 LSB, meaningful while VALID is high
VALID          digital   low during reset and settling
PH_P, PH_N     digital   ring tap 0 at VDDD levels, for the feature extractor
============== ========= ================================================================

Phase counting
--------------

Stage k drives tap k from tap k-1, so an edge runs from tap 0 to tap 20 and
re-enters tap 0 inverted. A ring has 42 phase states a period. The shifter of
tap k takes tap k and tap k+1, which are complementary outside a transition,
so every tap carries two equal shifter inputs.

The period counter of each ring is a 3-bit counter on the rising edge of its
shifted tap 0 (PH), and a falling-edge copy of it, so the relation between the
two edge domains holds by construction. Each ring's phase is therefore known
mod 336 (eight periods). The decoder takes the position within the period from
the 21 taps, then uses the rising-edge count when the sampled phase lies near
a falling edge of tap 0 and the copy when it lies near a rising edge, so a
flip-flop caught mid-transition never decides the count.

The code is (D_P - D_N) mod 336, read as -168 to 167, where D is each ring's
phase advance over one clock, mod 336. One LSB is fs/42 (122 kHz in HR, 30.5
kHz in LP). The code is exact while the two rings differ by less than 4 fs.
The window is twice as wide as the signal alone needs because sound present
when SETTLE falls becomes a lasting offset. The gate is released at the
instantaneous signal level, and the pseudo-resistor holds that offset for
milliseconds, so the code swings between zero and twice the peak. A mod-168
window held that only up to amplitudes at which the model's HR SNDR was still
rising at typical and fast, so each period counter got one more bit.

Decoding folds the 21 taps with their alternating inversions and counts ones.
That tolerates bubbles and turns a constant shifter skew into a fixed phase
offset, which the first difference removes.

Operating point and budgets
---------------------------

============================ ======================= ==========================
item                         HR                      LP
============================ ======================= ==========================
gate level (typical)         about 0.85 V            about 0.5 V
ring supply VRING            about 0.56 V            about 0.33 V
ring current, each           about 40 uA             about 1.2 uA
rest frequency, each         about 25 MHz            1.9 MHz at the bias level,
                                                     2.0 MHz settled (typical),
                                                     at least 1.6 MHz everywhere
VDDA power                   about 100 uW (350)      about 4.4 uW settled (10,
                                                     stretch 6)
LSB (fs / 42)                122 kHz                 30.5 kHz
code window (mod 336)        difference within 4 fs  difference within 4 fs
============================ ======================= ==========================

The numbers are from one channel at the typical corner (follower, rsil, ring
and 20 fF a node for shifter and wire). The tuning gain in HR is about 86 MHz/V
at the gate and nearly constant from 0.8 to 0.95 V. Shorter ring devices are no
faster at the LP supply because their threshold rises, so 0.5 um is the
fastest length there.

The LP level comes from a replica of the follower and its rsil fed by IREF,
standing on two MOS stacks at the ring stage's 0.5 um length: four
diode-connected NMOS in series, which carry most of IREF, and two PMOS in
series with their gates at VSS. At that current density the stacks move with
corner and temperature as the ring's supply must, so VRING tracks the ring's
own thresholds with no resistor in the level, and the released rings keep
1.6 MHz at every corner and crossing. An earlier replica on two stage copies
needed an rppd shunt and followed that rppd's spread (0.75 MHz at ss -40 C
1.32 V with bcs passives). The gate hold keeps the LP gate within 40 mV of the
level. The HR
gate must stay at or below 0.93 V at the slow corner, which is VDDA less the
IREF mirror's compliance. With the follower's body tied to its source, VGS is
about 0.25 to 0.3 V.

The bench microphone gives each backplate a 1.5 pF source capacitance, with
0.3 pF of pad capacitance to ground at each input. About two thirds of the
source voltage reaches the gate.

Noise and SNDR
--------------

HR noise at 1 kHz, differential at the microphone, must stay within 60 nV/rtHz.
The largest term is the follower's gate tunnelling current, whose shot noise
flows into the 1.5 pF microphone. The follower is designed for the least gate
current that carries the ring current (body tied to source, low VGS, small
drain-to-gate voltage). The row needs well under 1 pA of gate current a side,
which this oxide does not reach at a useful area.

The SNDR rows count every noise source of the converter from 20 Hz, the front
end's among them, and in HR the front end sets the figure. The shot noise of
the gate node's currents (the follower's gate tunnelling current and the hold
current that carries it) flows into the microphone's 1.5 pF, so referred to
the microphone it falls as 1/f^2 above the gate's high-pass corner and most of
it lies at the low end of the band. From 20 Hz to 20 kHz the front end gives
52, 62 and 87 uVrms at typical, slow and fast, while 66 dB at the HR peak
amplitudes (85 to 122 mV) leaves 30 to 43 uVrms for all noise and distortion
together. A longer HR hold, a smaller follower and the drain
cascode each moved the HR figure by at most 1.5 dB (Design notes, SNDR with
the front end's noise), because the follower's own gate-to-channel tunnelling,
and the hold current that the fast corner needs, stay. The HR SNDR row is
therefore unmet. More gate area is not a lever either: it raises the
tunnelling current with the area, and LP power with the node capacitance.

In LP the gate node's noise is close to kT/C while the gate's high-pass corner
lies in the band, and the drain cascode (Follower drain) moves the corner
below it. The front end then gives 68, 71 and 87 uVrms from 20 Hz to 10 kHz
at typical, slow and fast, against the 111 uVrms that 44 dB allows for the
25 mVp tone.

Gate hold
---------

Each gate is held at the bias level by a PMOS whose n-well and source side
sit on BIAS and whose gate is the line PRBIAS. The bias generator keeps PRBIAS
a fixed source-gate voltage below BIAS with a replica of 300 devices of
0.15/2 um that carries 20 nA copied from IREF, so the 0.3/240 um HR hold
passes about 1.8 pA from BIAS to the gate in
saturation and an exponentially growing current the other way. The follower's
gate current changes sign between corners, so the hold is sized per
direction: the positive HR current at typical and slow flows on the saturated
side, the fast corner's negative current on the exponential side, and the set
current is kept low because its shot noise adds to the HR noise. LP switches
in a second hold (0.15/100 um, about 4 pA at typical) through a PMOS on the
BIAS side. With the drain cascode the LP gate current is under 1 pA at every
corner, and at the fast corner the gate node's own -7 pA of junction leakage
sets the LP drop. The HR hold has four times the area of a
0.15/100 um device at the same current, because the smaller one left a
3-sigma HR offset of 5.8 LSB between the settled gates. One line serves both
modes. It moves with BIAS at each mode change, and because the replica's gate
charge sits on BIAS it is within 1.1 uV of its value when VALID rises (settle
bench).

The microphone and the hold form a first-order high-pass at the gate, which
the model takes from its own front-end run. In HR its corner stays below 20 Hz
(time constant above 8 ms) except at the fast corner (ff, 85 C, 1.32 V), where
the follower's own gate current leaves the node too little resistance (about
7.4 ms, see Design notes). In LP the corner is 13 to 31 Hz, which the model
carries.

Follower drain
--------------

In LP each follower's drain sits on a cascode, a copy of the follower with its
body on its source, whose gate is the line VCASC. At the same current the
cascode takes the follower's own VGS, so it leaves the follower a drain-source
voltage of about VCASC less the gate level. The bias generator makes VCASC
with a 1/1 um PMOS source follower on 20 nA from the gate of the LP replica,
so the line draws nothing from BIAS and does not depend on the mode. At an HR
to LP change the drains fall when the bypass opens and pull the line down
through the cascodes' gate capacitance, and the 20 nA source restores it
before VALID rises (settle bench). Its
source-gate voltage (0.29, 0.39 and 0.19 V at typical, slow and fast) keeps
the follower saturated at 85 C. At slow the 20 nA source runs out of headroom
and VCASC sits near VDDA, which still leaves the follower about 0.35 V.

With the drain on VDDA, the drain overlap tunnelling of the follower set the
LP gate current (about -120 pA at the fast corner). The LP hold had to carry
it within 50 mV, and its conductance put the LP gate's high-pass at 156 to
406 Hz, so nearly all of the gate node's noise fell in the LP band. With the
drain only a little above the gate the overlap current is under a picoampere,
the LP hold is 28 times longer and the corner moves to the band's lower edge.

In HR a PMOS bypass, turned on by BYPASS_B, holds the drain about 30 mV below
VDDA. There the overlap current has the opposite sign to the channel
tunnelling and cancels part of it, so a drain near the gate would raise the
net HR gate current (from +1.3 to +2.3 pA at typical) past the hold's set
current. The cascodes sit beside the drawn core, which brings each follower's
drain out on its own pin.

Modes, start-up and settling
----------------------------

The gate is held by the pseudo-resistor, whose time constant is far longer
than a mode change. The settle switch shorts each pseudo-resistor while SETTLE
is high. SETTLE is high during reset, and for a fixed count of clocks after
reset release and after each change of the synchronised mode, counted in
clocks of the new mode: 16 clocks in HR (3.1 us) and 16 in LP (12.5 us).
MODE_A is registered beside SETTLE, so it changes on the same edge as SETTLE
rises, three clocks after MODE. MODE_A resets to LP. VALID rises 4 clocks
after SETTLE falls, which covers the decoder's two clocks of latency and the
one earlier sample that the first difference needs. At a change of mode the
bias output must bring both gates (about 4 pF) within 1 mV of the new level
before SETTLE falls. After power-up the bias generator brings the LP bias
within 0.3 mV of its level before SETTLE first falls, because the LP hold
would take tens of milliseconds to pull a gate left below it (Design notes,
LP start-up at the slow corner). The
HR ladder is on only in HR, where its 3 to 10 uA are cheap, and its source
resistance of 29 to 50 kOhm settles the gates within 1 mV in about 1.2 us at
the slow corner.
SETTLE releases both gates on the same edge, so its charge injection is common
mode. A DC input is applied only after VALID rises, because the microphone's
capacitance blocks DC.

A 21-stage ring can also run with three or five edges, and nothing in the ring
itself makes it leave such a mode. With mismatch, a ring that starts on a
supply rising slowly with the bias can take one, while the decoder counts one
edge a period. So HOLD pulls tap 0 of each ring low during reset and for the
first 12 clocks of every settle count. The other taps then settle into one
static pattern while the ring supply rises, and exactly one edge leaves tap 0
when HOLD falls. RST_N must therefore stay low until VDDA and VDDD are both
within range. HOLD
falls 4 clocks before SETTLE (3.1 us in LP, 0.78 us in HR), so each ring
supply moves from its held level to its running level while the gates are
still shorted to the bias, and the source step does not reach a released gate.
While HOLD is high, stage 0's PMOS conducts into the hold device. In LP at
typical the ring supply then sits within 2 mV of its running level (system
bench at typical, rerun with the ring supply saved, extracted core).

Logic
-----

The sampling register takes every shifted tap and the counter bits on the
clock, and the second register holds them for a full period before decoding.
The code after clock k+2 reflects the samples taken at clocks k and k-1. In
ngspice the logic runs through d_cosim with one input vector of 45 bits, split
into ports of at most 32 bits (high part first) because the Icarus link keeps
each port in one 32-bit word, and one output vector. The bridges' delays are
10 ps, well below a tap delay, since they default to 1 ns. The logic's time
precision is 10 ps. Each logic output that reaches the transistors (SETTLE,
MODE_A, HOLD) passes through a kit buffer.

Model
-----

The model (model/, Python with numpy and scipy) gives the SNDR figures, which
need records far longer than a transistor run. The model bench simulates its
inputs at each corner: the settled gate level of a schematic channel in each
mode, the front end's operating point, microphone-to-gate gain and
input-referred .noise through the extracted core, one vco_stage's .noise, and
a staircase of gate levels on ring P of the converter's analog transistors
(bias, pseudo-resistors, extracted core, each tap loaded by its shifter's
input devices and wire). Ring N is held still during the staircase, because
two rings at the same frequency pull each other.

Each ring is then a PFM encoder. Its phase is the integral of f(v_gate(t)),
with the tuning curve fitted to the staircase and never extrapolated, plus
frequency noise estimated from the stage's .noise. The phase is sampled on
every clock, quantised to 42 states a period, taken mod 336, first-differenced
and subtracted as the logic does. Channel N carries the 3-sigma bounds that
CI checks (3% tuning gain, 6 LSB of rest offset in HR, 8 LSB in LP). The tone
is 1 kHz on a whole FFT bin of a 250 ms record, whose 4 Hz bins keep the
window's DC lobe below 20 Hz, and the SNDR is read from 20 Hz to the band edge.
The front end's noise, from its .noise referred to the microphone, is added to
the microphone signal, so it passes the gate's high-pass as sound does. HR
takes the peak over an amplitude sweep in 2 dB steps, LP one 25 mVp tone, and
each is also printed with the front end silent. The sweep stops at half the code window less the offset bound (84 - 6 of 168 LSB
in HR), because sound present when SETTLE falls stays in the code as an
offset of up to its peak, and it stops earlier where the gate would leave the
measured curve.

The microphone reaches each gate through a first-order high-pass, formed by
the gate node's capacitance (the microphone's 1.5 pF among it) and the
pseudo-resistor's conductance. The front-end run drives opposite AC currents
into the two gates at 1 mHz, which leaves the bias node still, and takes the
conductance and capacitance of the gate from the admittance, less the 1 TOhm
that holds the gate for the operating point. The corner is their ratio over
2 pi, printed as hr_highpass_hz and lp_highpass_hz. The model applies it to
the microphone signal in both modes: a tone in its steady state, and a DC step
of the agree bench from the moment the step arrives, 2.29 us before the
record's first phase sample. The microphone-to-gate gain is measured at
1 kHz and scaled to the gain above the corner.

The gates sit at their settled level for the SNDR figures, since audio is
converted long after SETTLE falls. The agree bench puts them at the bias
level instead, because its DC steps come a few microseconds after SETTLE
falls, when the gates have not yet drifted.

Simulation budget
-----------------

One PSP evaluation costs about 12 us, so a run's cost is set by its devices and
its time points. The whole converter holds about 380 PSP devices. The bridges
about double the time points in LP, because ngspice tightens trtol to 1 in any
deck with an XSPICE device. The control variable xtrtol sets it back to 3 in
every LP-only whole-circuit run (system and the whole-circuit agree deck),
where that moves the ring frequency by less than 0.1%. In HR it moves the
ring by 0.5%, so system_hr and modechange keep trtol 1. Every bench but one
starts from the supply ramp with the logic's HOLD, or from an operating point
with tap 0 of each ring held low, so the rings start with one edge. The
powerup bench starts the analog transistors from the ramp with no initial
condition and 10 mismatch samples at each corner, about a minute a sample.
Every bench uses gear integration at reltol 1e-3.
Where the gates settle through the pseudo-resistors, the rest bench takes
their level from a shadow channel and holds them there through the operating
point.
The measured rates are in the README.

Five 128-clock LP runs of the whole circuit with its logic took 75 to 139
minutes each with the machine shared, far more than CI has (it aims at 30
minutes and may not pass 60). The mean of 128 codes depends only on each
ring's phase at the two ends of the record, because the first differences
telescope. The agree bench therefore simulates the analog transistors that
the model stands for (vcoadc_analog: bias, pseudo-resistors, drain cascodes,
extracted core, and each tap loaded by its shifter's input devices and wire) and counts each
ring's phase at every bench clock edge from its tap crossings, in 42nds of a
period, as the logic decodes it. Rest and mismatch load the taps the same
way. The shifters and the logic are held to the same arithmetic by the
whole-circuit benches (system, system_hr, modechange), which print the codes
that the logic makes. The whole-circuit agree deck stays as a make target
(make agree-full).

The ring runs of the agree bench and the model's LP tuning take a 2 ns
largest time step, because a 5 ns step read the LP ring frequencies up to 3%
low against reltol 1e-4.

Verification
------------

============ ============================================ ============================== ==========
bench        kind                                         figures                        corners
============ ============================================ ============================== ==========
rest         bias, pseudores, core, shifter inputs, LP    lp_rest_p_mhz, lp_rest_n_mhz,  all
                                                          lp_release_mhz
noise        .noise, HR, extracted core with its rings    hr_noise_1k_nv                 all
             held still, terms by block
power        HR and LP transients                         hr_power_uw, lp_power_uw       typical
system       whole circuit from the supply ramp, LP       startup_us, lp_step_lsb,       all
                                                          lp_glitches
system_hr    whole circuit, HR, settled start             hr_step_lsb, hr_glitches       typical
modechange   whole circuit, LP to HR                      settle_us, settle_glitches     all
mismatch     bias and core, 30 seeded samples             offsets, gain mismatch         typical
powerup      analog transistors from the supply ramp, LP, lp_edges                       all
             10 seeded samples
shifter      one ring with a shifter on every tap         hr_skew_ns, lp_toggles         all
settle       LP to HR change, both gates                  settle_error_mv                all
model        command: tuning curves of ring P on the      hr_peak_sndr_db, lp_sndr_db,   all
             analog transistors, stage .noise,            and both with the front end's
             front-end .noise, then the model             noise
agree        command: five LP runs of 128 clocks on the   agree_error_pct                typical
             analog transistors, ring phases counted at
             the clock edges, against the model
logic        command: Icarus benches                      failures, reset_unknown        none
flow         command: stock OpenROAD flow, both library   route_violations, setup and    none
             corners, 5% derate                           hold slack at slow and fast
============ ============================================ ============================== ==========

The corners are typical (tt, 1.20 V, 27 C), slow (ss, 1.08 V, -40 C, passives
wcs) and fast (ff, 1.32 V, 85 C, passives bcs). There is no feedback amplifier
and no self-biased block. Start-up of the rings and of the gate bias is shown by
the system bench from the supply ramp.
