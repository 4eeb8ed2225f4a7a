Design notes
============

Each entry is a failure met while building the converter, with its cause and
the fix now in the design.

Ring stage length
-----------------

A first ring of 0.25 um devices at the same gate area ran slower than one of
0.5 um devices at the LP supply (0.35 V), and not faster as expected. The
short devices' threshold rises (reverse short-channel effect), which costs
more than their higher drive gives back. The stage uses L = 0.5 um, which was
the fastest of 0.25, 0.35 and 0.5 um at 0.30 to 0.45 V.

Netlists with missing devices
-----------------------------

The first xschem netlists held subcircuit calls with no pins. The machine sets
PDK to another kit, so the kit's xschemrc picked that kit's symbol folders. The
Makefile now fixes PDK to ihp-sg13g2, and cells/xschemrc adds the project's own
symbol folder after the kit's set-up. A netlist rule that fails deletes its
output, so an empty netlist never survives a failed run.

Wide d_cosim port
-----------------

A 53-bit input vector reached the logic with its upper bits misplaced. The
Icarus link of d_cosim keeps each port in one 32-bit word. The d_cosim top
splits the input into two ports, declared high part first, which keeps the
node order on the instance line.

Double clock edges through the bridge
-------------------------------------

VALID rose three clocks early in the first cosimulation. An adc_bridge reports
X while its input lies between its two thresholds, and Verilog counts both 0 to
X and X to 1 as rising edges. The d_cosim top reads an input as 1 only when it
is a clean 1.

Half-period decision with stale bits
------------------------------------

Counting ones and reading tap 0 for the half period misdecoded when stale bits
straddled the boundary between tap 20 and tap 0. A second window rotated by 11
taps fixed it. An exhaustive check of every stale pattern shows that the
decoder is exact for stale bits within four tap events of the newest one seen.
Twelve patterns at a distance of five fail (for example the five events just
before the rising edge of tap 0 all hidden), so the logic bench tests three
and four stale bits.

Mode synchroniser
-----------------

The first draft used the synchroniser's first stage in logic. MODE_A is now
registered once more after the second stage, beside SETTLE, so both change on
the same edge.

Code and input alignment in the measurement
-------------------------------------------

The first version of the system measurement dropped the first two codes after
each input change and still counted a glitch. A code registered on clock k
measures the ring frequency between clocks k-3 and k-2, so a code can straddle
a step that came after the previous sampling instant. The measurement now
takes the input at the two edges that each code measures and leaves out codes
whose two inputs differ.

Whole-circuit time-point rate
-----------------------------

A first whole-circuit deck, with kit flip-flops standing in for the samplers
and toggles (about 1,900 PSP devices), ran 6 us of LP in 7 minutes and
stopped on 'timestep too small' after 0.16 us of HR, at 22 Newton iterations
a time point. Device evaluation takes about 12 us each, so the cost is set by
the device count and the iterations a point. The samplers, shifters and
toggles were designed for few devices and clean switching, and every bench
uses gear integration with reltol = 1e-3.

Bias replica tracking
---------------------

A single vco_stage held at its switching point, under the follower replica,
moved the LP level about twice as far as the ring needed across corners (+0.35
V at slow, -0.30 V at fast, against +0.21 and -0.25 V). A stage at its
switching point depends on both thresholds. Two stage copies with a 710 kOhm
rppd shunt across them now take the replica current, and the stage count and
shunt were chosen from a sweep at all three corners with the pseudo-resistor's
drop included.

HR level stacked on the LP level
--------------------------------

An HR step fed by IREF above the LP level could not give 0.85 V at typical and
stay under 0.93 V at slow, because the LP level itself rises by about 0.2 V at
slow. The HR tap now comes from an rppd divider from VDDA down to the LP node,
switched in only in HR. IREF enters at the LP node, which leaves the mirror
0.36 V of headroom at slow.

Wide single-finger devices
--------------------------

One 104 um PMOS drew about a hundredth of the current of eight 13 um fingers
in the kit's PSP model. The bias replica is therefore built from vco_stage
instances. The follower's 30 um single finger draws 32% more than three 10 um
fingers at VGS = 0.4 V, and it is still drawn as one finger in this cut, with
the replica matched to it.

Pseudo-resistor spread
----------------------

The pseudo-resistor's leakage conductance spreads about 1000 times from typical
to ss -40 C, while the follower's tunnelling current spreads much less. A pair
sized for 5 pA (typical LP) and 136 pA (ff LP) leaves a 168 mV drop at slow in
HR. Each ten times more conductance saves about 55 mV at slow and costs about
three times the noise, so the real fix is less gate current at the follower.
This stays open.

Supply ramp of the whole circuit
--------------------------------

The LP system bench stopped on 'timestep too small' at 0.4 to 0.8 us into a
1 us supply ramp, with reltol of 1e-3 or 1e-4, and with a larger gmin. A 2 us
ramp runs through. Reset is still released 2 us after the ramp ends.

Comparisons in ngspice control scripts
--------------------------------------

ngspice reads '>' inside a let as output redirection, so the worst of two
figures in the settle bench is taken as (a + b + |a - b|) / 2.

Level shifter at the LP swing, first cut
----------------------------------------

A conventional cross-coupled shifter could not toggle from a 0.30 V tap at ss
-40 C, where the input NMOS gives about 50 nA/um against about 100 uA/um for a
latch PMOS. The shifter now feeds the tap pair into two current-mirror
comparators that set and reset a weak cross-coupled latch, so no input ever
fights a strong device. Short input devices are nearly off at that swing (0.5
nA/um at L = 0.13 um against 52 nA/um at 0.5 um), so every low-swing input
uses L = 0.5 um.

Shifter static current
----------------------

A plain current-mirror shifter draws the tap current through its mirror
whenever its input is high, about 20 uA a shifter in HR. Each input is steered
into its mirror only until the latch flips.

Shifter glitches under mismatch
-------------------------------

With separate input devices for the set and reset comparators, one mismatch
sample in 20 at LP fast ping-ponged into glitch pulses at the rising edge. The
two comparators now share one input pair, and the mirrors have a gain of 0.6,
so only PMOS mismatch acts against a 2.8 times current hysteresis.

Shifter latch deadlock
----------------------

Two early variants froze with both latch nodes low, one because both mirror
paths were enabled at once and one because a diode node held the latch input
on. The steering switches are driven straight from the two latch nodes.

Shifter skew
------------

The fall is triggered by tap k+1, one stage later than the rise, which built
in a negative skew. OUT is taken from the latch node that rises second,
through a weak PMOS (0.15/1 um), which balances rise and fall within 0.35 ns
at every corner.

Timestep too small in the shifter bench
---------------------------------------

Some mismatch samples of the shifter bench stopped on 'timestep too small' at
the tap nodes even at reltol = 1e-4. The shifter bench uses trap integration
with reltol = 1e-3, abstol = 1e-11, chgtol = 1e-15 and rshunt = 1e12.

Operating point of the high-ohmic gates
---------------------------------------

A power bench whose operating point was taken with SETTLE low gave 0.66 uW in
LP and 5.6 uW in HR, with the gates at 0.09 and 0.48 V instead of about 0.47
and 0.85 V, so the rings never started. The gates hang on the pseudo-resistors
alone, and the operating point's gmin pulls them far from their rest level.
The power bench takes its operating point with SETTLE high, so it measures with
the gates at the bias level, as just after SETTLE falls.

IREF mirror node in the whole-circuit runs
------------------------------------------

The rest bench stopped on 'timestep too small' at the IREF mirror's gate node
once the final shifter was in. That node hangs on a 0.5 uA reference. The
bench mirror's gate line is now decoupled to VDDA with 1 pF, as a bias line on
a test board would be.

Whole-circuit LP run
--------------------

The system bench stops on 'timestep too small' at 8.5 us, with no node named,
both with the default iteration limit and with itl4 = 100. That run was made
before the IREF mirror's gate line was decoupled. It is not known yet whether
the decoupling cures it, because one run takes about 90 minutes.

Shifter of six devices
----------------------

The first cut's 22-device shifter made the whole circuit about 100 times slower
than the core, and its weak latches started metastable. A plain cross-coupled
pair (1/0.13 um inputs, 0.15/2 um latch PMOS) did not toggle at the fast corner
from its 0.21 V LP tap level. A current-mirror comparator with an output
inverter was kept: tap k pulls node x down through a 0.3/1 um NMOS, tap k+1
pulls it up through a 0.15/4 um NMOS and an 8:1 PMOS mirror, so both edges of x
come from input devices and rise and fall match without ratioing. It has no
latch, so no metastable state. A plain 1:1 mirror comparator gave -1.1 ns of HR
skew. The chosen cell gives +0.21, +0.65 and +0.06 ns at typ, slow and fast
(shifter bench).

Shifter static current
----------------------

The mirror's diode branch carries current for the whole half period while tap
k+1 is high, because LP taps sit near threshold. One shifter draws 139 nA from
VDDD at typ and 413 nA at fast (shifter bench), so the 42 shifters take about
7 uW at typ and 23 uW at fast from VDDD in LP. That is not part of the analog
supply rows, which count VDDA, but it is more than the LP converter's whole
VDDA budget. A seven-device Wilson-mirror shifter that cuts its own current cut
the average about 50 times (0.2 to 1.1 nA held, about 30 nA average at typ with
the load's own CV2f), but node x cannot rise above VDDD less a diode drop while
the mirror conducts, so at slow its OUT fall took 9.8 ns against 2.4 ns rise
(-7.4 ns skew). Five sizing changes moved the typical skew from -1.58 to
-0.79 ns and no further. The six-device cell stays, and its VDDD current is an
open item. A next try is a plain mirror PMOS with the diode branch cut by a
series device gated from the output side. Note that long-channel inputs leak
more at zero gate voltage in this kit than 0.13 um ones (reverse short-channel
effect), and shoot-through in the output inverter on a slowly slewing x is
about 60% of the fast corner's average.

Time points of the adc_bridges
------------------------------

The core with 42 shifters ran 1 us of LP in 17.6 s (1,036 time points) without
bridges and in 42 s (2,456 points) with them. Each bridge output event becomes
a breakpoint of the analog solver, which restarts with a small step. The
bridges' delay (10 ps, 100 ps, 1 ns) and a single threshold changed nothing.
No setting was found that removes the cost, so the rates stand as measured
(see the README). The bridges also move the LP ring frequency by 0.5%.

Looser reltol
-------------

A core-alone run at reltol 3e-3 and 1e-2 moved the ring frequency by -0.45% in
LP and -1.5% and -2.7% in HR against reltol 1e-3, against the 0.1% allowed, so
every whole-circuit bench stays at reltol 1e-3.

Time reversal in the Icarus link
--------------------------------

The first LP system run printed 'Error: time reversal' eleven times from the
Icarus shim of d_cosim, and the run was voided. When the analog solver rejects
a step after the logic has already advanced, the logic cannot go back, and the
shim reports any lead larger than its time precision, then 1 ps. Every lead
seen was under 7 ps, because the bridges' 10 ps delays set the steps around an
event. The logic's time precision is now 10 ps, which a logic clocked at
5.12 MHz does not notice.

HR ladder
---------

The HR level had to settle both gates within 3 us instead of 25 us. Scaling
more ladder current onto the LP replica node raised that node to 0.72 to
0.95 V and left the IREF mirror 0.13 V of headroom at slow. A ladder to VSS did
not track the thresholds and moved the wrong way across corners (0.77 V at
slow, 0.94 V at fast). An HR replica at a tenth of the LP current density
tracked too weakly. The ladder now feeds its own HR replica of four follower
copies at the LP replica's current density, switched on in HR only, with a
source resistance of 29 to 50 kOhm. An NMOS half of the HR tap switch leaked
the LP level down by 1.2 mV at fast, and a 2/0.13 um top switch leaked 7.5 nA
in LP at 85 C, so the tap switch is a PMOS alone and the top switch is
4/0.3 um (1.7 nA).

Ring load in the settle bench
-----------------------------

Two oscillating three-stage rings as the followers' loads took 97 s for 4.3 us
of the settle bench. Each ring is now one stage PMOS held on, which draws
within 15% of the real ring's current in HR at every corner and in LP at typ
and slow (2.4 times too little at the fast LP supply of 0.21 V).

HR to LP settling at slow
-------------------------

After an HR-to-LP change, the 16 LP clocks leave the gates 5.4 mV off the LP
level at slow and 2.9 mV at ss with 1.32 V (settle bench), because the LP
replica's output is about 0.75 MOhm at -40 C, a time constant near 3 us with
4 pF. Closing it needs about 30 LP clocks when cold, or a lower-impedance LP
source. It is recorded as a figure and not yet mended.

Rings locked through the time grid
----------------------------------

In the mismatch bench the two rings locked to one frequency in some samples,
although no circuit path joined them, so the HR offset read zero. Both rings
share one time grid, and at reltol 1e-3 the step control alone pulls close
frequencies together. trtol = 1 narrowed the lock but did not remove it. One
microphone source for both channels behind 1 kOhm also coupled the gates and
locked the rings. The bench now gives each microphone its own source and
measures with the rings kept apart by a differential step.

Control-script pitfalls
-----------------------

In the shifter and mismatch benches, `reset` reloads the deck's .option line
and undid an `option reltol` set in the loop. `let` vectors do not survive into
the next transient's plot, so loop state is kept in `set` variables. A
threshold written as vddd/2 took the first point of the ramped supply (0 V),
so thresholds are taken from vecmax of the supply. A subcircuit parameter named
ln collides with ngspice's ln() function.

Gate-node leakage at 85 C
-------------------------

The 136 pA that the noise bench's fast corner had put down to leakage of the
gate node is the follower's own gate-drain overlap tunnelling in LP, with the
gate at 0.24 V and the drain at 1.32 V (the model gives -147 pA for 30/0.5 um).
The follower bench now holds a pseudo-resistor's gate at the bias level with
no follower on it and prints the node's own leakage apart. With the settle
switch widened (below) the node leaks -7.7 pA in LP and -0.45 pA in HR at
fast, 17 and 16 times less than the follower (follower bench).

Noise attempts
--------------

The HR noise row needs about 0.5 pA of equivalent shot current a side in all,
because each pA flowing into 1.8 pF gives about 85 nV/rtHz differential at
1 kHz. The first cells gave 294.5, 183.8 and 1867 nV/rtHz at typ, slow and
fast (noise bench), with the terms at typ of 125 (gate-current shot noise),
182 (follower channel), 195 (pseudo-resistor pair) and 7.4 (rsil). Two
further attempts changed the pair's second device. A PMOS of 1/0.7 um gave
357, 184 and 2651 nV/rtHz (pair 281, 80, 2621). An NMOS diode of 1/2 um with
its body at VSS gave 314, 184 and 2209 nV/rtHz (pair 222, 80, 2172), and met
the LP drop row at every corner, but it lowered the LP rest at typ from 2.07
to 1.43 MHz, since the LP level had been set with the old drop, and its
operating point failed at slow. Neither was kept. A sweep of the follower's
geometry showed that the LP gate current is almost all drain overlap and grows
with W (4.9 and 147 pA at 30/0.5 um, 11.7 and 337 pA at 60/0.5 um at typ and
fast), while the HR current is mostly channel tunnelling (1.43 pA at
L = 0.5 um). A drain held 50 mV above the gate cuts the LP current 45 times but
doubles the HR current, and needs a drain bias that the follower does not
have. The follower's HR channel tunnelling alone is about three times what the
row allows, and its flicker (182 nV/rtHz) would need about nine times the gate
area, so the row is out of reach in this architecture. The best figure is
294.5 nV/rtHz at typ. A follower drain bias for LP and a MODE input that turns
off the pair's LP-direction device in HR are the next levers.

Pseudo-resistor drop when cold
------------------------------

The pair's zero-bias current falls about 2100 times from typ to ss -40 C
(1.4 to 0.00066 pA), while the HR gate current only halves (0.90 to
0.42 pA), so the drop reaches +168 mV in HR and -70 mV in LP at slow. Keeping
it within 50 mV at slow needs about 110 times more pair current, which would
put the pair's noise near 1200 nV/rtHz at typ. The drop rows and the noise row
cannot both be approached with subthreshold pseudo-resistors. The LP level
was also set with the typical drop included, so the rings start at 1.36 MHz
at typ and 0.56 MHz at slow when SETTLE falls (rest bench), and the LP
release row stays open.

Two more attempts at the HR drop widened the pair's HR-direction device, the
diode-connected PMOS of 1/7 um that carries the follower's HR gate current
from BIAS to the gate (follower and noise benches, with the 1700 um LP shunt):

=============== ================ ================ ==============================
pair device     HR drop at slow  HR drop at typ   HR noise at typ
=============== ================ ================ ==============================
1/7 um          +170.2 mV        +22.6 mV         299 nV/rtHz
4/7 um          +141.1 mV        +12.9 mV         350 nV/rtHz
16/7 um         +109.6 mV        +5.4 mV          480 nV/rtHz
=============== ================ ================ ==============================

Each fourfold width takes about 30 mV off the drop at slow, close to
n kT/q ln 4 at -40 C, so 50 mV needs about 250/7 um, and with the pair's
term growing 1.5 times a step (204, 269, 415 nV/rtHz) the noise at typ would
be near 1000 nV/rtHz. Neither variant was kept, and the HR drop row stays open.

Settle switch at the slow LP level
----------------------------------

In the LP system run at slow the rings sat at their balanced point until about
19 us, and the first codes after VALID glitched (2 and 3 codes more than 3 LSB
from their mean). The minimum-size settle switch is nearly off at the LP level
at ss -40 C (the NMOS has 0.48 V of gate drive and the PMOS about 3 MOhm), so
the gates charged with a time constant near 6 us. The switch is now 1/0.13 um
NMOS and 2/0.13 um PMOS. Its charge injection raises the gate error when SETTLE
falls to 0.30 to 0.41 mV, inside the 1 mV row.

Symmetric ring start from the supply ramp
-----------------------------------------

A ring whose stages and loads are all equal stays at its balanced point while
its supply ramps, and only numerical noise starts it. At slow that took about
12 us after the gates settled. The ring-closing wire from tap 20 back to stage
0 is longer than the others in the drawn core (10.8 fF against 4.3 fF from its
extraction), and the estimated wire loads now carry it (17 fF on tap 20 against
10 fF). With it, the LP system run at slow gives a step of 8.3 LSB and no
glitch.

Follower fingers
----------------

The drawn core splits each follower into two 15 um fingers for the
common-centroid array. In this weak-inversion bias a narrow finger carries
less current at the same gate level, so the extracted core ran at 1.23 MHz
at typ against 1.33 MHz for the schematic with one 30 um finger, while the
bias replica still had one finger. Fingers of 7.5, 10, 15 and 30 um gave 1.09,
1.18, 1.32 and 1.59 MHz. The follower and both bias replicas are now drawn and
simulated as two fingers (ng = 2), and the extracted core gives 1.48 MHz at
typ (core_rest).

Drawn core
----------

Metal1 painted over a contact area in Magic turned the contact back into bare
diffusion, which gave about 1,100 contact and Metal1 rule errors, so Metal1 is
painted before the contact. The mirrored ring's rows passed their bounds in
reverse order, which put contacts outside the active area, so the bounds are
sorted. Saving the cell under a path renamed the top cell, so only the GDS is
written. Magic wrote no EXTBlock layer over rsil, so LVS found no resistor;
the script marks each resistor area with the MASKHINTS_EXTBLOCK property.

Extracted core in the converter's benches
-----------------------------------------

With the drawn core's extracted netlist in the converter's benches, the rest
bench's operating point failed at slow (gmin and source stepping both
failed), and the transient started from a wrong state with VRING at 0.12 V. At
slow the pseudo-resistor is nearly open, and the default gmin of 1e-12 S
carries more current than the follower's gate (0.03 pA). The rest bench now
sets gmin to 1e-15 S, which converges at every corner. The extracted rings run
about 4% faster than the schematic's at typ (2.27 against 2.18 MHz, rest
bench), because each stage device is drawn as two fingers and carries its own
wiring.

Noise bench on the extracted core
---------------------------------

The noise bench first took the extracted core as it is, rings free. The
operating point failed at typ: gmin stepping, source stepping and the
transient start all failed, and with gmin at 1e-15 S the transient start
settled on a state with VRING at 0.38 V and the gates at 0.55 V, with a gain
of 0.026. A ring has no DC state that stands for it running, and its
crowbar current at the trip point is no load the follower meets. The bench now
holds every tap at its ring's supply with a unity controlled source, so each
PMOS is off with no drain voltage, and the ring's mean current is the
noiseless 14.3 kOhm of the schematic bench. The held rings add 0.13 nV/rtHz
at typ (figure hr_noise_ring_held_nv), and the row's figure leaves them out.
The extraction renumbers the devices, so the device terms are grouped by the
core's connections (vcoadc.noise). At typ the extracted core gives
298.8 nV/rtHz against 301.3 for the follower cells. Most of the difference is
in the gate-current term, 123.9 against 130.6 nV/rtHz; its cause was not
traced.

Released LP level
-----------------

The LP level did not allow for the pseudo-resistor's drop, so with the gates
at the bias level, as just after SETTLE falls, the extracted core ran at 1.48,
0.61 and 1.73 MHz at typ, slow and fast (core_rest). The level is set by the
replica's rppd shunt, which takes most of IREF at typ and slow, so its length
is the lever. The slower ring of the extracted core at the bias level
(core_rest), shunt length against typ, slow and fast:

========== ========= ========= =========
shunt      typ       slow      fast
========== ========= ========= =========
1381.5 um  1.48 MHz  0.61 MHz  1.73 MHz
1550 um    1.88      1.25      1.86
1700 um    2.21      2.16      1.95
2000 um    2.72      4.67
========== ========= ========= =========

The shunt is now 1700 um (874 kOhm). A replica that draws the stage devices'
on-current instead (an NMOS and a PMOS, each with its gate at full swing, no
shunt) was tried at two widths and rejected: at 1.0/2.0 um it gave 0.94, 0.59
and 1.61 MHz, at 0.8/1.6 um 1.06, 0.69 and 1.77 MHz, a spread of 2.6 times
between the transistor corners against 1.1 times with the shunt. The shunt
keeps the level's weak point: at ss, -40 C and 1.32 V with the passives at
bcs, the shorter shunt resistance leaves the core at 0.75 MHz (crossing
runs). With the gates higher in LP, the follower's LP gate current at slow
falls to 0.001 pA and the LP drop there to -37.5 mV, within its 50 mV. With
the gates at the bias level the LP power at typ rises from 2.65 to 3.93 uW
(power bench), and the settled ring at slow draws 4.4 uA (bias bench).

Operating point of the rest and bias benches
--------------------------------------------

With the higher LP level, the transient's operating point with tap 0 held
low failed at slow in the rest and bias benches (gmin and source stepping
failed), and the transient's own start left the gates near 0.25 V. An
operating point with the rings free converged at slow but not at typ or fast.
The bias bench, a single channel of cells, now takes the gate level from an
operating point with the ring free and holds it through the transient's
start. In the rest bench, where the free operating point fails at typ, a
shadow channel (bias, pseudo-resistor and follower, with the ring as the
follower bench's DC load) finds the settled gate level, and a switch holds
both gates at it until 1 ns.

LP power at the settled level
-----------------------------

The power bench took the LP power with the gates at the bias level, as just
after SETTLE falls, because its operating point could not find the settled
gates. The gates settle 38 mV higher at typ, where the rings run at 3.4 MHz
instead of 2.3 MHz, so the figure was low. The LP run now holds the gates at
the level that the rest bench's shadow channel finds, and gives 6.07 uW at
typ against 3.93 uW at the bias level, which it still prints. The stretch goal
of 6 uW is missed by 1%. In HR the settled gates sit 23 mV below the bias
level at typ, so the HR run keeps the bias level, the higher figure.

Ring pulling in the tuning sweep
--------------------------------

The model bench first swept both gates about the bias level, mirrored, so the
two rings crossed the same frequency at the bias point. There the LP point read
3.2813 MHz against 3.2671 MHz from a run with ring P alone at that level
(typ, extracted core), a 0.2% pull through the shared supply and substrate
wiring. The sweep now holds gate N at ground, so ring N is still, and the
staircase agrees with the single-level run to 1e-4. The model treats the rings
as independent, so it does not show this pull.

Flicker in the ring's phase noise
---------------------------------

The ring's phase noise is estimated from one vco_stage's .noise at mid-swing.
Counting the stage's flicker like its white noise gave 57.8 dB of HR peak SNDR
at typ. A stage's device moves the ring's timing only while that stage
switches, for 1/42 of the period. White noise averaged over that short window
is 42 times stronger, which cancels the duty factor, but flicker is slow and
gets no such gain, so it enters 42 times weaker. With that weighting the
figure is 69.9 dB. Both are estimates, since ngspice has no periodic noise
analysis.

Tone on a whole bin
-------------------

A 1 kHz tone in 2^16 codes leaked through the Blackman-Harris window and read
4.9 dB above first-order theory in the ideal-ring test. The records are now
66,560 codes in HR and 33,280 in LP, which put 1 kHz on a whole bin. The
in-band quantisation noise of a first-order quantiser is not white either. It
moves by about 1.5 dB with the amplitude and the starting phase, so the
ideal-ring test averages four amplitudes and two starting phases, and then
lands within 1 dB of pi^2/3 (2 fB/fs)^3 / 12 LSB^2 per channel.

Front end at the slow corner
----------------------------

The model's front-end run takes the noise bench's circuit in each mode. With
the extracted core, the LP operating point at slow did not converge (gmin and
source stepping failed) and landed with the gates at 0.27 V and a
microphone-to-gate gain of 0.019. Both gates are now held through a noiseless
1 TOhm at the settled level of a schematic channel (bias, pseudo-resistor,
follower, DC ring load), whose operating point converges at every corner. At
slow it gives 0.730 V in HR, against 0.738 V from the follower bench.

HR SNDR at the slow corner
--------------------------

The model gives 58.6 dB of HR peak SNDR at slow against 66 dB (model bench),
with 69.7 dB at typ and 70.1 dB at fast. At slow the HR gate settles at
0.729 V against a bias level of 0.900 V, which is the pseudo-resistor drop of
the follower bench. The rings then run at 3.3 MHz, about their LP frequency,
on the steep foot of their HR curve (43 MHz/V). At the peak (45.5 mV) the
model gives 63.1 dB without ring noise (HD2 -63.9 dBc, HD3 -70.9 dBc), 70.8
dB without ring noise and without the 3% gain bound, and 60.6 dB with ring
noise but no mismatch. The second-order term that the 3% gain bound leaves
uncancelled comes first, then ring noise. The levers that the architecture
names for HR SNDR, lower distortion at a node near 200 fF and separate LP
rings, do not move the gate level, so the row waits on the pseudo-resistor
drop at slow, which has three recorded attempts (Pseudo-resistor drop when
cold).

The model was then run at slow with both gates held at the bias level instead
of the settled level (`make model-bias`, outside CI, on the schematic cells and
the extracted core), to see what a pseudo-resistor that keeps the gate at its
bias can give. The front end is held at the bias level through 1 GOhm there,
so that the stage noise is taken at the ring supply that goes with it.

========================= ================ =================
model figure, slow        gate settled     gate at bias
========================= ================ =================
HR gate                   0.729 V          0.900 V
HR rest frequency         3.22 MHz         15.4 MHz
HR tuning gain            41.2 MHz/V       93.3 MHz/V
HR peak SNDR              59.0 dB          67.3 dB
peak amplitude            60.0 mV          42.2 mV (-10 dBFS)
without ring noise        61.7 dB          72.9 dB
without the gain bound    62.6 dB          68.0 dB
with front-end noise      59.0 dB          65.9 dB
LP SNDR                   60.9 dB          63.6 dB
========================= ================ =================

At the bias level the row is met at slow with 1.3 dB to spare. Ring noise now
sets the peak (72.9 dB without it), and the sweep still stops at half the
mod-168 window, so the doubled window can move the peak further.

XSPICE lowers trtol
-------------------

The whole circuit in LP ran 2.3 times slower with its bridges than without.
The bridge events were not the cause. ngspice sets trtol to 1 in any deck that
holds an XSPICE device, and overrides a .option trtol, so the step control was
seven times tighter than in a deck without bridges. Bridge delays of 1 ns,
one input threshold, minbreak and itl4 left the time-point count unchanged
(5,054 in 2 us, core with 42 shifters and bridges, typ), and one bridge on a
DC node cost as much as 42 on the taps. The control variable xtrtol sets the
value that XSPICE decks use. With xtrtol 3 the LP ring moves by -0.077%, within
the 0.1% that the plan allows, and the whole circuit takes 39% fewer time
points (1,995 against 3,262 a microsecond) and 31% less time. The mean code
over 11 clocks after a step is unchanged (228 against 228), because a mean
over N codes is set by the phases at the window's ends. In HR xtrtol 3 moves
the ring by -0.54%, so it is used only in the agree bench, which is LP only.

Gate level of the agree comparison
----------------------------------

The agree bench's first comparison read the model about 30% high (27.46
against about 20.8 LSB at +30 mV, typ). The model had put the gates at their
settled level, 38 mV above the bias level, where the LP ring runs at 3.3 MHz.
In the transistor runs the DC step comes a few microseconds after SETTLE
falls, while the gates still sit at the bias level, where the ring runs at
2.3 MHz. On an exponential tuning curve the gain scales with the frequency,
so the model's gain was 40% high. The agree bench now sweeps the LP curve
about the bias level and puts the model's gates there. The largest error over the
five inputs is then 1.13% of the span (typ, transistor runs of the agree
deck and one model run, made one by one).

Logic faults read as crashes
----------------------------

The logic bench ended in $fatal when a check failed. signoff then read a
planted logic fault as a bench that gave no value, which is not a catch. The
bench now reports failed checks only as figures (failures, reset_unknown),
which the logic rows judge, and exits non-zero only when it cannot run.

Parasitics lost on the period-counter clocks
--------------------------------------------

The first flow run brought PH in as bit 0 of the tap bus. The clock-tree
buffers were then named after that bit, the flow's SPEF wrote the names
escaped, and read_spef could not match them (93 STA-1648 and STA-1650
warnings), so the PH trees were timed without parasitics. PH_P and PH_N are
now scalar ports of the synthesis top, and the warnings are gone.

Time-outs in the first CI with the model
----------------------------------------

The first clean-clone CI with the model and flow benches timed out three runs:
the model bench at slow after its 20-minute limit, and system and system_hr
at typ after 30 minutes, where they had taken 23 and 21 minutes before. Two
agree runs shared the machine with CI's eight, and the model bench ran two
ngspice simulations inside its one slot, so eleven simulations shared eight
cores. The model bench now runs one simulation at a time. Its HR staircase at
slow took a 0.2 ns print step, which ngspice also takes as its largest time
step, while the rings there run at 3.3 MHz. The step now follows the rest
period (1/200 of it, never under 0.2 ns), which leaves typ and fast unchanged
and takes the slow bench from 13.2 to 6.8 minutes. The HR peak SNDR at slow
moved from 58.6 to 57.9 dB and its rest frequency by 1%. The model and system
benches have 45-minute limits.

Agree bench on the analog transistors
-------------------------------------

One 128-clock LP run of the whole circuit with its logic took 75 to 139
minutes with the machine shared, so five of them could never fit in CI. The
mean of 128 codes is set by each ring's phase at the two ends of the record,
because the first differences telescope, so the agree bench now simulates
only what the model stands for: the bias generator, both pseudo-resistors, the
extracted core and each tap loaded by its shifter's input devices and wire
(vcoadc_analog). The bench drives SETTLE as the logic's settled build does and
counts each ring's phase at every rising edge of the bench clock. A tap has
switched once it passes 70% (or 30%) of its ring supply, its event is timed
where it crossed half the supply, and the 42 events of a period are summed
over the 21 taps. The phases then go through the logic's arithmetic (mod 336,
first difference, P minus N read as -168 to 167). A tap whose event count
strays from the others by more than two fails the run, so a stuck tap or a
garbled record cannot pass as a code.

The whole-circuit deck stays as `make agree-full`, outside CI. Its one run at
+60 mV (typ, 128 clocks, 105 minutes with the machine shared) gave 41.91 LSB,
as in the runs of the earlier revision, where the agree bench gives 39.41 LSB
and the model 40.51 LSB. The analog bench reads 2.98% of the whole circuit's
span (83.8 LSB) low, and the model sits between the two, 1.41% of span from
the agree bench and 1.67% from the whole circuit. With reltol 1e-4, the analog
circuit and the circuit with its 42 shifters but no logic were 0.8% apart
over 16 clocks (Tap load of the shifter row), so the tap load accounts for a
small part of the gap. The rest lies between that run and the whole circuit
with its logic, which runs with xtrtol 3 and 5 ns steps. It has not been
isolated, and it stays listed as agree_whole_circuit.

Time step of the ring runs
--------------------------

The first agree runs used a 5 ns print step, which ngspice also takes as the
largest time step, and read 37.3 LSB at +60 mV over 16 clocks. The same run at
reltol 1e-4 read 39.9 LSB, because the LP ring frequencies came out up to 3%
low with the coarse step. At +60 mV over 16 clocks (typ, ring P and N after
the step, differential frequency):

=============================== ============ ================ =========
run                             ring P (MHz) ring N (MHz)     run time
=============================== ============ ================ =========
reltol 1e-3, 5 ns               2.870        1.720            116 s
reltol 1e-3, largest step 2 ns  2.936        1.734            211 s
reltol 3e-4, 5 ns               2.934        1.733            358 s
reltol 1e-3, trtol 1, 5 ns      2.948        1.735            438 s
reltol 1e-4, 5 ns               2.951        1.736            371 s
=============================== ============ ================ =========

Run times are with the machine shared. The agree bench now takes a 2 ns
step, which is also the step of the model's LP tuning runs, and reads the
differential frequency about 1% low against reltol 1e-4.

Tap load of the shifter row
---------------------------

A tap load made of the shifter's input devices with every drain at VSS reads
the LP gain 1.2% lower than one whose INN device has its drain at VDDD. In
the mirror-comparator shifter the INP device pulls x low while it conducts,
but the INN device's drain sits at the mirror diode, so it is in saturation
and carries less channel charge on its gate. Each input device of the load now
has its drain where the cell's own node sits while that device conducts. With
reltol 1e-4 the analog circuit with this load and the circuit with the 42
shifters, their flip-flop loads and wires (no logic, clock parked) give 1.215
and 1.225 MHz of differential frequency at +60 mV (typ, 16 clocks), 0.8%
apart.

The model's tuning runs on the analog circuit
---------------------------------------------

The first agree bench in CI form missed its row by a little, 2.03% (model
41.01 LSB against 39.41 at +60 mV, typ). The model's LP tuning curve had been
swept on the converter with its 42 shifters, while the agree bench loads the
taps with the shifter inputs. The model now sweeps its tuning curves on the
same analog circuit, which the model stands for, and its mean codes at the
five inputs fall to +-40.51 and +-20.21 LSB, so the error is 1.41% (the same
five transistor runs). The model bench also runs faster, because the
staircases no longer simulate the shifters.

Minutes limits set from lighter loads
-------------------------------------

The first clean-clone CI with the agree bench in the sign-off was stopped
after 20 minutes, because core_rest had already timed out at typ and slow
after its 5-minute limit. The limits had been set at one and a half times
runs measured with six to ten simulations on the machine, but CI runs seven
sign-off slots, the agree bench's five runs inside one of them and the drawn
core's sign-off beside them, about thirteen runs on eight cores. In that CI
rest took up to 4.9 minutes (limit 5), power 11.3 (limit 12) and the model
bench 6.8 (limit 8). The limits now come from that CI's own run times, at one
and a half to two times, and core_rest times its rings over 6 us instead of
16, which leaves its figure unchanged (2.275 MHz at typ).

CI wall time with the agree bench
---------------------------------

The clean-clone CI of this revision passed in 64.4 minutes, over the 60 that
CI may take, with one to three simulations of a shifter redesign sharing the
machine. signoff starts the benches in the order of the locked rows, so the
model, agree, rest, noise, power and the 30 mismatch samples run first and
the whole-circuit benches start about 33 minutes in. The 30 mismatch samples
cost 145 core-minutes (4.8 minutes each), the largest share, and modechange at
typ (25.5 minutes) ends the run. The mismatch runs were shortened to 0.32 us
in HR and 1.6 us in LP, about six and four periods, which left the nominal
figures within 0.02% (HR rest 29.315 MHz, gain 91.48 MHz/V, LP rest
3.222 MHz). The next levers are the mismatch bench's HR runs, which take about
three quarters of each sample, and the agree bench's five runs in one slot.

Benches on the shifter inputs
-----------------------------

Rest and mismatch now load each tap with its shifter's input devices and wire
(vcoadc_analog) instead of the 42 shifters with their flip-flop and wire loads
(rest) or a kit capacitor for each tap (mismatch), and system runs with
xtrtol 3. Without the shifters' fast edges the rest bench's time step grew to
its 5 ns maximum and the rings read about 5% slow (3.22 MHz at typ against
3.42), so rest and core_rest now hold the step to 1 ns. Figures at typ, the
earlier sign-off run against the clean-clone CI of this revision:

=================================== ================ ================
figure (typ)                        before           now
=================================== ================ ================
lp_rest_p_mhz, lp_rest_n_mhz        3.42, 3.43       3.41, 3.41
lp_release_mhz                      2.28             2.28
hr_rest_offset_lsb, 3 sigma         -3.07, +3.13     -3.09, +3.12
lp_rest_offset_lsb, 3 sigma         -3.98, +4.33     -3.97, +4.29
hr_gain_mismatch_pct, 3 sigma       -0.51, +0.49     -0.56, +0.57
lp_step_lsb (system)                27.3             26.3
startup_us (system)                 20.2             20.2
lp_rest_min_mhz (core_rest)         2.21             2.28
=================================== ================ ================

The system step moves in whole LSB, because only one code at +10 mV is kept
after the glitch filter, and xtrtol 3 moves the ring by 0.08%. core_rest reads
3% higher with the 1 ns step (2.21 MHz at 5 ns). The rest bench took 5.2
minutes at typ in CI against 5.7 before, a mismatch sample 4.8 minutes
against about 3, because the tap load adds 84 devices to a core that was
loaded by capacitors before, and system 16.0 minutes at typ against 22.8.

Cross-coupled shifter attempts
------------------------------

The mirror-comparator shifter draws about 160 nA with OUT low (shifter bench,
typ), so the 42 shifters take 10.8 uA from VDDD in LP. Three cross-coupled
shifters were tried, on shortened copies of the shifter bench (400 ns HR,
2 us LP) unless noted. None of them is in the design yet.

1. A weak latch of six devices (inputs 1.0/0.3 um, latch PMOS 0.15/12 um)
   toggled in LP at every corner, but its LP falls took 79 to 116 ns, it drew
   0.2 to 1.1 uA, and OUT never toggled in HR. A PMOS weak enough to lose to a
   0.21 V input at fast puts 1.8 um2 of gate on the opposite latch node.
2. One shared 0.15/16 um header for both latch PMOS (seven devices) toggled in
   LP, but in HR the header node sagged to 0.58 to 0.90 V, OUT stuck at typ,
   and the skew was -20 ns at slow, because both sides' HR demand is the
   header's whole current.
3. One header a side with asymmetric inputs (eight devices) gave HR skews of
   -0.42 to -0.09 ns at the corners and crossings, LP toggling everywhere and
   2.8 to 3.0 uA of VDDD in LP (about 9.5 uW with VDDA, from runs that stopped
   early). The shifter bench stopped at typ on 'timestep too small', the
   power bench in five of seven option sets, and the rate probe ran 3.3 times
   slower in LP and 2.6 times in HR. The long header's channel is a charge
   reservoir behind a 0.13 um switch, which makes the circuit stiff, and its
   fast HR edge relies on the channel charge moving faster than a 16 um
   channel allows. Resistor headers remove the stiffness but give HR falls of
   5 to 11 ns and skews of -4.5 to -9.1 ns.

The latch pull-up must lose to a 0.21 V input at fast, which needs a W/L near
1/100 and about 2 um2 of channel. Driven, that area loads a latch node; held,
it makes the stiff reservoir; replaced by a resistor, it gives HR edges of
5 to 11 ns. The present cell stays, and the LP power of VDDA and the 42
shifters together is 18.99 uW at typ (power bench with a total figure, not
yet in the design) against the 10 uW that the architecture asks.

Code window of the HR sweep
---------------------------

The model's HR amplitude sweep stops at half the code window less the offset
bound, because sound present when SETTLE falls stays in the code as an offset
of up to its peak. With the mod-168 window that was 42 - 6 of 84 LSB, and at
typical and fast the model's SNDR was still rising at the last point of the
sweep, so the window and not the circuit set the peak. The period counters now
run mod 8, the phase and its first difference mod 336, and the code is read as
-168 to 167. The sweep's last point doubles (-8 dB of a full scale that
doubles), and the HR tuning staircase of +-120 mV already covers it at every
corner, because the gate swing at the last point is 45 mV at typical, 50 mV
at fast and 97 mV at slow, where the curve's own range allows 295 mV at the
microphone. Model bench runs of this revision, against runs of the code
before the change (the same circuit):

======================== ============== ============== ==============
model figure             typ            slow           fast
======================== ============== ============== ==============
hr_peak_sndr_db, before  69.72          59.00          70.21
hr_peak_sndr_db, now     69.98          58.98          71.57
peak amplitude, before   55.2 mV, -8    60.0 mV, -14   65.3 mV, -8
peak amplitude, now      69.6 mV, -12   60.2 mV, -20   97.6 mV, -10
sweep's last point, now  110 mV         240 mV         123 mV
SNDR there, now          65.3           46.2           70.6
======================== ============== ============== ==============

Amplitudes are differential at the microphone with dBFS of the window in use.
The peak now lies inside the sweep at every corner, so it is set by the
circuit: at typical and fast by distortion (hr_peak_sndr_quiet_db 73.4 and
76.8 dB at the new peaks) and at slow, as before, by the foot of the HR curve
(Architecture, Noise and SNDR). The gain over the old peak is 0.3 dB at typical and
1.4 dB at fast, so the window was not what kept slow below 66 dB.

Gate high-pass in the model
---------------------------

The microphone capacitance and the pseudo-resistor form a first-order
high-pass at each gate, and the model did not carry it, so a DC step held its
full size over the agree record however fast the gate leaked. The front-end
run now takes the gate's conductance and capacitance from its admittance
(Architecture, Model), and the converter filters the microphone signal with it. A tone is
filtered in its steady state, and the front end's noise goes through the same
filter, because its input-referred density already holds the high-pass. A DC
step is filtered from its arrival at the microphone, 2.29 us before the agree
record's first phase sample. With a 1.27 ms time constant the model's mean
code over the 128-clock LP record is 0.960 of the step. The model's corners
with the present pseudo-resistor cell:

=============================== ========= ========= =========
model figure                    typ       slow      fast
=============================== ========= ========= =========
hr_highpass_hz                  4.84      1.84      362.6
lp_highpass_hz                  16.0      0.093     582.8
gate conductance HR, LP (pS)    56, 185   21, 1.1   4204, 6748
gate capacitance (pF)           1.84      1.84      1.85
mean of a DC step, LP record    0.995     1.000     0.830
=============================== ========= ========= =========

The last row follows from lp_highpass_hz and the record's timing. At fast the
gate current flows on the exponential side of the diode-connected pair, so
the HR corner is 18 times the 20 Hz that the gate bias allows, and a DC step
loses 17% over the agree record. The model's agree means now carry that
decay. lp_sndr_db at fast moved from 60.64 to 60.04 dB only
through the tone's phase at the gate (30 degrees at 583 Hz), which moves the
first-order quantisation pattern: the flat model with the tone shifted by the
same phase gives 60.04 dB, and the seed-to-seed scatter of the figure is
about 1 dB. lp_sndr_fe_db at fast rose from 39.5 to 43.7 dB, because the
front end's low-frequency noise now passes the high-pass, as it does at the
gate. The corners must be taken again once the pseudo-resistor's current is
set by its bias line.

Set-current pseudo-resistor
---------------------------

The diode-connected PMOS pair passed its own zero-bias current, which falls
about 2,100 times from typical to ss -40 C while the HR gate current only
halves, so the HR gate sat 170 mV below its bias level at slow (follower
bench, schematic). The hold is now a PMOS with its n-well and source side on
BIAS and its gate on the line PRBIAS, which the bias generator keeps a fixed
source-gate voltage below BIAS through a replica fed by 20 nA copied from
IREF. The hold saturates at its set current when current flows from BIAS to
the gate, and its current grows as exp(V/VT) the other way, so each mode was
sized from the follower bench with the gate at its bias level. A replica at
the hold's own 0.15 um width tracked the 100 um hold within 5% from slow to
fast at L = 2 um and within 12% at L = 1 um, while a 4 um wide replica of a
0.3 um wide hold moved by a factor of two over the same corners (sweeps of a
hold and its replica alone, schematic). The hold's length also keeps its
zero-bias leakage at ff 85 C (0.65 pA) below the set current, because the line
cannot rise above BIAS. The first sizing set about 2.7 pA in HR and gave
309.7 nV/rtHz at typ (noise bench, extracted core), with 220.7 from the
pseudo-resistors, two thirds of it from the HR hold and a quarter from the
settle switches. The HR set current is now about
1.8 pA, which gives the figures below (follower bench, schematic) and
285.2 nV/rtHz at typ, 264.7 at slow and 504.1 at fast (noise bench, extracted
core; pseudo-resistors 185.6, 196.6 and 354.4).

=================== ========= ========= ========= ========= ========= =========
corner              LP drop   HR drop   LP gate   HR gate   LP time   HR time
                    (mV)      (mV)      (pA)      (pA)      constant  constant
                                                            (ms)      (ms)
=================== ========= ========= ========= ========= ========= =========
typ                 -3.0      +26.6     -4.67     +1.08     0.98      52.6
slow                -0.0      +11.9     -0.02     +0.78     0.84      34.4
fast                -38.1     -33.6     -121.3    -5.13     0.29      5.6
ss -40 C 1.32 V wcs -0.1      +14.3     -0.27     +0.91     0.82      36.5
ss -40 C 1.32 V bcs -0.2      +14.7     -0.44     +0.93     0.84      37.2
ff 85 C 1.08 V bcs  -22.3     -13.4     -51.6     -1.52     0.49      7.5
ff 85 C 1.08 V wcs  -21.7     -16.3     -49.8     -1.90     0.50      7.3
=================== ========= ========= ========= ========= ========= =========

With the gates at the bias level, the LP rings run at 2.34 MHz settled and
2.27 MHz just after SETTLE falls at typ (rest bench, extracted core), where
they ran at 3.41 and 2.28 MHz with the pair, so the LP gain no longer drifts
after a release. At slow they run at 2.16 MHz in both states. At fast they
still run at 2.94 MHz settled against 2.01 MHz after a release, because the
fast corner's -121 pA holds the LP gate 38 mV above its bias level. The line moves
with BIAS at each mode change, and its replica's gate charge sits on BIAS, so
it is within 2 uV of its final value when VALID rises after either change, at
every corner (settle bench, schematic).

IREF copies for the line
------------------------

The line needs a copy of IREF referred to VSS, so IREF now ends in NMOS diodes
and the LP replica gets IREF back through an NMOS copy and a PMOS mirror. With
1/2 um units the diode sat at 66 mV at ff 85 C, below saturation, and its
copies ran high. With 0.5/10 um units the NMOS copy, at 0.78 V of drain
against the diode's 0.21 V, ran 20% high at typ, which raised the LP level by
33 mV and the released LP rings from 2.28 to 3.21 MHz (rest bench, typ,
extracted core). Trimming the PMOS mirror ratio to 2:23 fixed typ but left the
copy 6% low at slow and 4% high at fast, because the copy's drain voltage follows VDDA, and
the slow LP rings fell to 1.60 MHz. The diodes are now stacked, so the copy
has a cascode at the diode's own drain voltage, and 20 um units bring it
within 0.3% at every corner and supply. A 26th PMOS unit returns the 20 nA that
the line replica draws from BIAS in LP. The LP level is 0.476 V at typ and
0.699 V at slow, as with IREF fed straight in (bias bench, schematic).

HR time constant at ff 85 C
---------------------------

The HR high-pass corner stays below 20 Hz (time constant above 8 ms) at typ,
slow and both slow crossings, but not at ff 85 C, where the follower bench
gives 5.6 ms at 1.32 V and 7.3 to 7.5 ms at 1.08 V. The follower's own gate
current sets a floor on the node's conductance there. Its -5.1 pA gives 0.17
nS on the hold's exponential side even as the set current goes to zero, and
the gate current itself falls by 70 pS as the gate rises (-7.29 pA at 0.807 V
with the pair against -5.13 pA at 0.838 V now), so the node of about 1.85 pF cannot
exceed about 7.8 ms. A set current low enough to approach that leaves the HR
drop at the 50 mV limit at fast. Less gate current at the follower is the
lever, which the follower cell does not yet provide.
Sign bits in the cosimulation smoke run
---------------------------------------

With CODE widened to nine bits for the mod-336 window, the walking-one smoke
run still passed with CODE7 and CODE8 swapped in the glue's output bridge.
Every code of the tap walks and of the reset pulse lies within 41 LSB of zero,
so the two top bits always carry the same sign. The run now gives PH_P four
pulses between clocks 402 and 403, which moves ring P on by four periods (168
tap events), and the code reads -168 once, the only code of the run whose
CODE8 and CODE7 differ. With the two bits swapped, make logic-smoke reports
one control error and smoke_pass = 0.

Front end held at the extracted level
-------------------------------------

With the set-current hold the model bench stopped at fast: the HR gate of the
extracted front end settled at 0.8274 V, 11.6 mV from the 0.8390 V of the
schematic channel that holds it through 1 TOhm (model bench, fast). On the
hold's exponential side a pA of difference between the extracted and the
schematic followers' gate current moves the gate by about 10 mV. The 1 TOhm
barely loads the gate, so the front end is now run again held at the level it
settled at, up to three times, and the 10 mV check applies to the last run.
The bias-level runs are not moved.

Planted pseudo-resistor fault
-----------------------------

The planted fault that moves a model figure tied the LP hold's gate to VSS.
That also pulls the HR gate about 200 mV down through the hold's gate
leakage, differently in the schematic channel and the extracted front end,
so the model bench stopped on its own level check instead of printing a low
SNDR, and a bench that gives no value is not a catch. Tying the HR hold's
gate to BIAS stopped it the same way (typ and slow). The fault is now the
PMOS half of the settle switch driven by SETTLE instead of SETTLE_B, which
shorts both gates to the bias level in operation. At typ the model bench then
prints an HR peak SNDR of -6.3 dB and an LP SNDR of -7.4 dB.


Gate-hold mismatch
------------------

The two gate holds share the bias generator, but each hold and each follower
draws its own mismatch, so the settled gates differ by the pair's mismatch
even with no signal. The mismatch bench leaves this out, because it times the
rings before the gates leave the bias level. The hold_mismatch deck is one
bias generator with two holds and two followers, each follower on the ring's
DC load of the follower bench, solved in HR and in LP. It prints the P minus
N gate offset in mV and in LSB (89 MHz/V over 121.9 kHz in HR, 26 MHz/V over
30.5 kHz in LP), and each hold's own set current, read on the same instance
with its gate held 0.1 V below BIAS through a probe that is open in the offset
runs. The figure holds the followers' mismatch too, through their gate
currents. 30 seeded samples a corner (`make hold-mismatch`, schematic, about
20 s a corner):

============================= ============== ============== ==============
figure, 30 samples            typ            slow           fast
============================= ============== ============== ==============
HR offset, mean and sigma     +0.75, 2.63 mV +0.49, 1.91 mV -0.07, 0.49 mV
HR offset, 3 sigma            5.8 LSB        4.2 LSB        1.1 LSB
LP offset, mean and sigma     -0.05, 0.48 mV 0.00, 0.004 mV -0.27, 2.51 mV
LP offset, 3 sigma            1.2 LSB        0.01 LSB       6.4 LSB
HR set current, mean, sigma   1.87, 0.15 pA  1.89, 0.24 pA  6.08, 0.08 pA
HR set mismatch, 3 sigma      23%            38%            3.8%
============================= ============== ============== ==============

The means are within two standard errors of zero. In HR at typ and slow the
gate current flows on the hold's saturated side, where the drop is about
-UT ln(1 - Ig/Iset), so the set current's mismatch sets the offset. At fast
the current flows on the exponential side, where a relative mismatch of the
set current moves the gate by less than UT times that mismatch, and the LP
offset at fast comes the same way from the follower's -121 pA. The LSB
figures use the tuning gain at the bias level at every corner.

The model's channel N carries 6 LSB of HR rest offset and 8 LSB of LP rest
offset at 3 sigma, and the mismatch bench measures about 3.1 and 4.3 LSB at
typ. The hold offset is independent of the rings' offset, so the two add as
root sum of squares to 6.6 LSB in HR at typ, over the 6 LSB bound, and to
4.5 LSB in LP. At fast the LP hold offset alone is 6.4 LSB, which leaves the
rings 4.8 LSB of the 8 LSB bound, and no bench measures the rings' offset at
fast. So either the HR bound grows to about 7 LSB, which moves the end of the
HR sweep by 1 LSB, or the HR set current's mismatch falls, which needs more
gate area in the hold device at the same W/L. The check runs outside CI,
because CI draws mismatch samples only for a row that asks for them.

Gate pumping by a large tone
----------------------------

A tone at the gate drives the hold alternately into its saturated side and
its exponential side, and the exponential side passes more charge, so the
gate's mean falls. For an ideal hold (a set current on one side, an
exponential in UT on the other) and a constant gate current the shift is
-UT ln I0(A/UT) for a gate amplitude A. The gate_pumping deck is one HR
channel (bias generator, hold, follower, ring DC load and the bench
microphone) with a 1 kHz tone of 64 mV peak at the microphone, the top of the
HR sweep. SETTLE is high for the first 10 us, and the run lasts 400 ms, about
eight gate time constants at typ. The deck prints the mean over the last 20
tone periods less the operating point without the tone (hr_pump_mv), the
change of that mean over the 50 ms before (hr_pump_drift_mv) and the formula
at the measured amplitude (`make gate-pumping`, schematic, gear, 10 us largest
step):

=========================== ========= ========= =========
figure                      typ       slow      fast
=========================== ========= ========= =========
gate amplitude              52.6 mV   52.6 mV   52.5 mV
still gate                  0.846 V   0.887 V   0.838 V
hr_pump_mv                  -15.4     -24.4     -12.6
formula, -UT ln I0(A/UT)    -21.9     -25.8     -19.2
drift over the last 50 ms   -0.007    -0.0003   0.0000
run time                    22 s      20 s      18 s
=========================== ========= ========= =========

The same run with no tone ends 0.014 mV from the operating point, and a 5 us
largest step moves hr_pump_mv at typ by 0.1 mV. The simulated shift is 70% of
the formula at typ and 66% at fast. At typ most of the difference comes from
the follower's gate current, which falls as the gate falls (about 8 pS) and
so restores the gate without pumping it. Averaging the DC curves of the hold and the follower over the
tone gives -15.6 mV at typ, and -20.2 mV with the gate current held at its
still value (DC sweeps at typ, schematic, not kept as a bench). At slow the
gate current is small against the set current, and the shift is 95% of the
formula.

In HR the settled gate therefore sits below its still level by up to 24 mV at
the top of the sweep, on top of the hold's drop (26.6, 11.9 and -33.6 mV at
typ, slow and fast). Both channels shift alike, so the shift is common mode
to first order, but the rings then run lower on their tuning curves, where
the gain is lower, and the model takes the gates at the still level. The
model's gate level for the HR sweep should follow the tone's amplitude by
this figure, which is largest at slow, where the HR SNDR row is tightest.


LP level without a resistor
---------------------------

The LP level hung on the replica's rppd shunt, which took most of IREF at typ
and slow, so the level followed the ratio of that rppd to IREF. With cold slow
transistors at 1.32 V and the passives at bcs, the rings released at the bias
level ran at 0.75 MHz (rest bench, crossing slow_bcs). The two stage copies
alone move the level about twice as far as the ring's thresholds, because a
stage held at its switching point conducts through both devices at half the
supply. A wide device with its gate at the full supply moves it too little,
because the ring's current at a fixed rate grows with its supply while the
replica's current stays at IREF.

The replica's load is now two MOS stacks at the stage's 0.5 um length, with no
resistor. Four NMOS in series, each of four 0.15 um units, carry 83 to 93% of
IREF. Two PMOS in series, each of two 0.3 um units with their gates at VSS,
carry the rest and bring the PMOS threshold into the level. At that current
density the stacks' voltage moves with corner and temperature as the ring's
supply must, and the sixteen NMOS units average the mismatch of a minimum
device. The passive corners now reach the level only through the follower
replica's rsil.

The loads were compared through the release rate that one channel would run
at (schematic cells), read from a sweep of its rate against the gate level at
each corner and crossing and from the replica's operating point there:

====================================== ===== ===== ===== ============ ============
load (0.5 um devices)                  typ   slow  fast  ss -40 C     ff 85 C
                                                         1.32 V       1.08 V
                                                         (bcs, wcs)   (bcs, wcs)
====================================== ===== ===== ===== ============ ============
two stages and the 1700 um rppd        2.03  1.94  1.74  0.67, 2.25   1.63, 1.76
NMOS 1 um and PMOS 2 um                0.86  0.53  1.41  0.58, 0.60   1.33, 1.30
NMOS 0.15 um                           2.09  2.43  2.49  2.74, 2.63   2.36, 2.30
NMOS 0.15 um and PMOS 0.3 um           1.97  2.15  2.38  2.39, 2.33   2.25, 2.19
the two stacks                         2.06  2.32  2.40  2.59, 2.51   2.27, 2.21
====================================== ===== ===== ===== ============ ============

Rates are in MHz. Longer channels at the same current density tracked worse
(NMOS 0.6/2 um: 1.38 MHz at typ, 0.72 at slow), and 0.13 um devices ran the
cold corners far above typ.

The rest bench, with the extracted core and the bias cells from their
schematics, gives the figures below. The LP level is 0.475 V at typ, 0.713 V
at slow and 0.261 V at fast, where the shunt gave 0.474, 0.700 and 0.230 V.

======================== ========== ========== ==========
corner                   released   settled    row
                         (MHz)      (MHz)
======================== ========== ========== ==========
typ                      2.29       2.37       met
slow                     2.59       2.59       met
fast                     2.75       3.81       met
ss -40 C 1.32 V wcs      2.80       2.81       met
ss -40 C 1.32 V bcs      2.89       2.89       met
ff 85 C 1.08 V bcs       2.61       3.16       met
ff 85 C 1.08 V wcs       2.53       3.07       met
======================== ========== ========== ==========

Both rings agree within 0.01% in every run. With the shunt the released rings
ran at 2.27, 2.16 and 2.01 MHz at typ, slow and fast, and at 2.54, 0.75, 1.88
and 2.06 MHz at the four crossings.

The HR tap and the pseudo-resistor line are unchanged (bias bench, 0.873 V at
typ and 0.899 V at slow). The LP drop is -3.0, -0.0 and -35.8 mV at typ, slow
and fast (follower bench), and one settled channel draws 1.47, 2.06 and 2.47
uA at 2.01, 2.20 and 3.20 MHz (bias bench). The LP power at typ is 4.77 uW
settled and 4.59 uW at the bias level (power bench), because the typical level
moved by less than 1 mV. All figures come from the schematic cells, and the
rest figures from the extracted core.

Hold area against its mismatch
------------------------------

The 0.15/100 um HR hold left a 3-sigma HR offset of the settled gates of
5.8 LSB at typ (make hold-mismatch, 30 samples), which with the rings' 3.1 LSB
took more than the 6 LSB offset bound of the model and the sweep's window. The
hold is now 0.3/240 um, four times the area at about the same set current,
because the narrow-width effect of the 0.3 um device needed a longer channel
than twice 100 um to stay near 1.8 pA. The figures are schematic runs.

=========================== ============= =============
figure                      0.15/100 um   0.3/240 um
=========================== ============= =============
HR set current, typ         1.82 pA       1.85 pA
HR set current, slow        1.80 pA       3.00 pA
HR set current, fast        6.06 pA       5.41 pA
HR drop, typ/slow/fast      26.6/11.9/    26.9/7.1/
                            -33.6 mV      -38.4 mV
HR time constant, typ/fast  52.6/5.6 ms   50.6/6.5 ms
HR offset, 3 sigma, typ     5.8 LSB       1.9 LSB
HR noise at 1 kHz, typ      285.2         289.3 nV/rtHz
HR peak SNDR, slow (model)  67.28 dB      67.05 dB
=========================== ============= =============

The noise at typ stays below the first cells' 294.5 nV/rtHz. With the larger
hold the 3-sigma offsets of the settled gates are 1.9, 0.5 and 0.6 LSB in HR
and 1.2, 0.0 and 5.0 LSB in LP at typ, slow and fast (make hold-mismatch).

Mode change with a tone
-----------------------

The modechange bench now carries a 1 kHz tone of 128 mV peak differential, the
top of the HR sweep at typ, with its crest where SETTLE falls (about 4.31 us),
so both gates are released at the tone's peak. Over the 5.7 us run the tone
moves by less than 0.1 mV, so the run shows that the release at a crest
leaves the codes clean (settle_us 4.64, no glitch, modechange at typ, before
the sign-off run). The offset that the crest leaves in the code decays with
the gate's time constant, milliseconds in HR, which only the model can
follow. The operating point of this bench fell back to ngspice's transient
start with the diode-pair pseudo-resistors. With the set-current holds it
converges through gmin stepping.

HR SNDR with the set-current hold
---------------------------------

The model's HR figures before and after the set-current gate hold and the
doubled code window, from the model bench in two clean-clone CI runs (the
earlier one with the diode-connected pair and the mod-168 window, the later
one of this revision). "Without ring noise" drops the stage-noise estimate,
and "without the gain bound" drops the 3% gain and offset bounds of channel N.

============================= ================== ================== ==================
model figure                  typ                slow               fast
============================= ================== ================== ==================
HR rest frequency             26.8 / 26.2 MHz    3.22 / 14.6 MHz    38.0 / 40.0 MHz
HR peak SNDR                  69.7 / 70.2 dB     59.0 / 67.1 dB     70.2 / 72.0 dB
amplitude at the peak         55.2 / 69.3 mV     60.0 / 42.6 mV     65.3 / 97.0 mV
without ring noise            77.3 / 73.9 dB     61.7 / 72.1 dB     83.3 / 75.4 dB
without the gain bound        69.9 / 70.5 dB     62.6 / 67.9 dB     70.2 / 71.9 dB
with front-end noise          67.1 / 68.0 dB     59.0 / 64.4 dB     55.4 / 68.4 dB
LP SNDR                       62.9 / 62.5 dB     60.9 / 64.3 dB     60.6 / 61.9 dB
============================= ================== ================== ==================

At slow the rings now run near 14.6 MHz on the straight part of their HR
curve, and ring noise sets the peak (72.1 dB without it). At typ and fast the
sweep now reaches the distortion-limited peak inside the window. The HR figure
with front-end noise rose at fast because the follower's gate current at
85 C no longer lifts the gate away from its bias, and the front end's
low-frequency noise now passes the gate's high-pass.

LP start-up at the slow corner
------------------------------

In the sign-off run the LP step of the system bench read 12.3 LSB at slow
against 23.7 at typ, although the model's LP gain at slow is the highest of
the three corners (34.8 MHz/V). A rerun of the system bench at slow with the
bias nodes saved shows why. After the 1 us supply ramp BIAS stays near 0 V
for 8 us and reaches 0.70 V only at about 17 us, and SETTLE falls at about
16.5 us, so the gates are released at 0.630 V while BIAS is at 0.703 V. The
gates then climb to BIAS with the LP time constant (0.82 ms), and until then
the LP rings run well below their released frequency of 2.59 MHz: 0.63 to
0.83 MHz between 17.5 and 25.6 us in a second rerun with tap 0 of each ring
saved, below the 1.6 MHz that the specification asks of the LP rest
frequency. By charge
arithmetic the slowest node is the gate line of the PMOS mirror that returns
IREF to the LP replica: 28 units of 0.5/20 um, about 2 pF, charged by the
40 nA of a 2-unit NMOS copy, so about 0.02 V a microsecond. The IREF diodes
themselves (55 units) take a few microseconds more from the 0.5 uA. A larger
copy into that mirror (a 1:2 or 1:1 ratio, 0.3 to 0.6 uW more in LP), shorter
mirror units, or a longer LP settle count would bring BIAS up before SETTLE
falls. The system bench's function row still holds (12.3 LSB against 2), and
no row measured the rings just after start-up, so the case was listed as
lp_startup_slow. The slow corner was the worst case but not the only one.
After power-up the LP bias was still rising when SETTLE first fell at every
corner.

The LP drain cascode (SNDR with the front end's noise) turned this into a
missed row. With the LP hold 28 times longer, gates left below the bias take
about ten times longer to reach it, and the system bench at slow read 8.7 LSB
with two codes more than 3 LSB off their run's mean (row function_clean). The
copy into the PMOS mirror is now 260 nA instead of 40 nA (M14, M19 and M15 of
13 units, a 1:2 mirror into the 26-unit output), which costs about 0.24 uW in
LP. Runs of the system bench's deck with BIAS and both gates saved, at typ,
slow and fast, show BIAS within 0.3 mV of its level from 12 to 14 us on, and
both gates on BIAS when SETTLE falls at 16.8 us. The system bench at slow now
reads 33.7 LSB with no code off.


SNDR with the front end's noise
-------------------------------

Rows hr_sndr and lp_sndr used to judge the model's figures without the front
end's noise, and the model read the band from bin 5 of a 13 ms (HR) or 26 ms
(LP) record, so everything below about 385 Hz in HR and 190 Hz in LP was left
out. That is where most of the front end's noise lies. The gate node's
current noise (shot noise of the follower's gate tunnelling current and of the
hold current that carries it) flows into the microphone's 1.5 pF, so referred
to the microphone it falls as 1/f^2 above the gate's high-pass corner. The
figures with the front end's noise were printed beside the judged ones and
judged by nothing.

The model now reads the band from 20 Hz on 250 ms records, whose 4 Hz bins put
the window's DC lobe below 20 Hz and keep the tone's lobe within 20 Hz of
1 kHz, and the judged figures carry the front end's noise. At first that noise
was added to the microphone signal as a sampled record. The design review of
the drain cascode (K4) showed that a 1/f^2 noise from 20 Hz sits in about 14
independent bins, so one record reads it with about a dB of scatter. At typ
ten seeds gave 60.3 to 62.5 dB in HR at the peak and 46.5 to 49.6 dB in LP,
and seed 1 sat 1.4 and 0.9 dB below the mean of the ten. The front end's
in-band noise is therefore integrated from its own density through the
high-pass (hr_fe_noise_band_uv, lp_fe_noise_band_uv) and added as a power to
each record's noise, which matches the ten-seed mean within 0.4 dB in HR and
0.1 dB in LP. One sampled record is still printed beside it as a check
(hr_peak_sndr_sampled_front_db, lp_sndr_sampled_front_db).

With the converter as it stood, the model bench (extracted core, one run at
each corner) gave these figures:

=============================== ========= ========= =========
model figure                    typ       slow      fast
=============================== ========= ========= =========
HR peak SNDR                    61.2 dB   57.4 dB   59.2 dB
amplitude at the peak           110 mV    85 mV     122 mV
HR peak SNDR, front end silent  67.6 dB   65.1 dB   69.1 dB
HR front-end noise in band      52.9 uV   61.7 uV   89.6 uV
LP SNDR                         44.3 dB   45.2 dB   42.7 dB
LP SNDR, front end silent       61.3 dB   63.2 dB   61.0 dB
LP front-end noise in band      105.7 uV  95.2 uV   118.5 uV
LP high-pass corner             156 Hz    194 Hz    406 Hz
=============================== ========= ========= =========

At 85 mV the slow corner gives 61.2 dB with the front end silent, because
the tuning curve's distortion rises there, so the HR peak at slow is set by
distortion and front-end noise together. In LP the gate node's noise is close
to kT/C, because the LP hold put the corner inside the band.

Three designs were tried against this.

**Longer HR hold.** The HR hold at 0.3/480 um instead of 0.3/240 um set 0.89,
1.36 and 4.73 pA at typ, slow and fast instead of 1.85, 3.00 and 5.41 pA. The
in-band HR noise fell to 43.7, 45.7 and 87.1 uV, but at typ the set current
is now close to the follower's +0.76 pA gate current, and the HR drop reached
+64.5 mV (follower bench), past the 50 mV row. The gate then sits lower, the
HR rings run at 21.7 MHz instead of 26.2 MHz at typ, and the model gave 60.7,
58.8 and 59.5 dB in HR and 44.3, 45.1 and 42.7 dB in LP. It was not kept.

**Smaller follower.** The follower and its two bias replicas at 22/0.31 um
(6.8 um2 of gate), with 500 devices in the line replica, an HR hold of
0.3/280 um and an LP hold of 0.15/4 um, cut the gate current to +0.55, +0.51
and -3.94 pA in HR. At typ the noise terms at 1 kHz became 101 nV/rtHz from
gate-current shot noise, 147 from the holds and 232 from the follower's
channel, against 124, 192 and 178, and the in-band HR noise fell to 44.1,
48.0 and 94.4 uV. The model (core as its schematic) gave 61.9, 57.8 and
60.2 dB in HR and 44.6, 45.5 and 43.0 dB in LP. At 0.31 um the follower needs
about 41 mV more VGS at slow, and the HR tap follows it only through the
ladder (0.908 V at slow), so the HR rings at slow ran at 10.5 MHz lower on
their curve and distortion took most of the gain. It would also have needed
the core redrawn. It was not kept.

**LP drain cascode.** The LP gate current was almost all drain overlap
tunnelling of the follower, with the drain on VDDA about 1 V above the gate
at fast. A sweep of the follower's drain with its gate at the bias level
(schematic, ring as a resistor) shows what a lower drain does in each mode:

============ ================== ================== ====================
corner, mode drain at VDDA      drain 0.3 V above  drain at the gate
                                the source
============ ================== ================== ====================
typ, LP      -4.74 pA           +0.02 pA           +0.15 pA
slow, LP     -0.015 pA          +0.08 pA           +0.08 pA
fast, LP     -124.3 pA          -2.5 pA            +0.2 pA (triode)
typ, HR      +1.29 pA           +2.28 pA           +2.28 pA
slow, HR     +0.61 pA           +0.98 pA           +0.93 pA
fast, HR     -7.43 pA           +5.9 pA            +7.05 pA
============ ================== ================== ====================

In LP the overlap term goes and the net current falls below a picoampere. In
HR the overlap current cancels part of the channel tunnelling, so the net
current rises as the drain comes down, past the 1.85 pA set current at typ.
The cascode is therefore on in LP only, and a 10/0.5 um PMOS bypass holds the
drain near VDDA in HR. The cascode line comes from a PMOS source follower on
the LP replica's gate. At 20 nA with its n-well on its source, a 1/1 um PMOS
gave source-gate voltages of 0.29, 0.39 and 0.19 V at typ, slow and fast,
a 4/0.5 um one 0.24, 0.35 and 0.12 V, and a 10/0.5 um one 0.21, 0.33 and
0.09 V. The 1/1 um device keeps the follower's drain-source voltage near
0.19 V at 85 C, where 4 kT/q is 0.12 V. At slow the line would pass VDDA, so
the 20 nA source leaves saturation and the line sits near VDDA, which leaves
the follower 0.35 V. With the gate current gone, the LP hold became
0.15/100 um, and at fast the gate node's own leakage (-6.9 pA) sets the LP
drop. The cascodes sit beside the drawn core, which brings each follower's
drain out on its own pin, so the core's devices did not move.

This design was kept. In the clean-clone CI run of this revision (README,
Run times) the model (extracted core) gives 48.1, 47.8 and 46.0 dB in LP,
with 67.8, 71.0 and 87.0 uV of in-band front-end noise and the LP corner at
12.7, 19.7 and 29.8 Hz. HR is all but unchanged at 61.9, 57.3 and 59.5 dB,
since the bypass keeps its drain where it was. The rest bench gives 1.97,
2.30 and 2.86 MHz settled and 1.91, 2.32 and 2.11 MHz released at typ, slow
and fast, lower than before because the follower's drain-source voltage is
now only about 0.2 to 0.35 V in LP.

**Why HR stays out of reach.** At the HR peak amplitudes (85 to 122 mV) 66 dB
leaves 30 to 43 uVrms for all noise and distortion together, and the front
end alone gives 52, 62 and 87 uV from 20 Hz. The channel tunnelling of the
follower (about +1.5 pA at typ) flows whatever the drain, the hold must carry
the fast corner's current within 50 mV, and the hold's own shot noise at least
equals the current it carries. A smaller gate trades that for flicker and for
VGS, which the slow corner's 0.93 V tap ceiling does not allow. The row stays
unmet after these three attempts, with the landed design's 61.9, 57.3 and
59.5 dB.

Ring start-up mode
------------------

A 21-stage inverter ring can run with three edges as well as with one, and
nothing in the ring itself moves it out of such a mode. After a power-up from
the supply ramp with the kit's mismatch, 2 of 10 samples at typ started one
ring with three edges and kept them (powerup bench, extracted core, without a
hold). Sample 2's ring N ran at 3.77 MHz and sample 9's ring P at 3.50 MHz,
against 1.8 to 2.0 MHz for the rings with one edge. The decoder counts one
edge a period, so such a ring gives wrong codes while VALID is high. Its
supply rises with the bias over several microseconds, and a ring that starts
on so low a supply takes its mode from its mismatch. Which samples fail
depends on the tap loads. With the schematic core, sample 1 failed instead.
The system bench powers up without mismatch, and the other whole-circuit
benches start with tap 0 set by an initial condition, so none of them met the
case.

Each ring now has a 2/0.5 um NMOS from tap 0 to VSS, driven by HOLD from the
logic. HOLD is high during reset and for the first 12 clocks of every settle
count. While it is high the other taps settle into one static pattern, and
one edge leaves tap 0 when it falls. It falls 4 clocks before SETTLE, so each
ring supply moves from its held level while the gates are still shorted to
the bias. With the hold every sample at typ, slow and fast starts both rings
with one edge, at 1.76 to 1.99, 2.12 to 2.49 and 1.94 to 2.17 MHz one to four
microseconds after SETTLE falls (powerup bench, 10 samples at each corner,
extracted core, clean-clone CI run of this revision). So do the samples at
the four crossings (Crossing runs).
