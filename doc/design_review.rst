Design review
=============

The plan was reviewed before any circuit was designed, from the requirements
and the plan alone, and again after the changes that the second set of cases
(S1 to S3) brought. Each row gives the failing case, its
severity, the fix or the reason for none, the test or run that covers it, and
where it stands now. Figures named here come from the schematic unless a row
says otherwise.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 20 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - DR1
     - The thin-oxide follower tunnels. Its gate current's shot noise, through
       the 1.5 pF microphone, sits far above the 60 nV/rtHz noise limit, and a
       high-ohmic pseudo-resistor cannot supply the current, so the gates droop.
     - blocker
     - Follower designed for low gate current (body tied to source, low VGS).
       Anti-parallel pseudo-resistor that carries either sign of gate current.
       The noise row stays unmet with its best figure if three attempts miss it.
     - follower bench (gate current at every corner), noise bench (gate term
       apart), settle bench (hold drift over 1 ms)
     - open. Follower gate current (follower bench): LP -5.0, -0.05, -136 pA and HR +0.9, +0.4, -7.7 pA at typ, slow, fast. HR noise 294, 180, 1879 nV/rtHz (noise bench), with the gate term at 125, 63, 346. Hold drift over 1 ms 0.56, 0.38, 1.66 mV (settle bench). Row hr_noise pending after the first attempt.
   * - DR2
     - The HR SNDR budget left out the ring's flicker noise, which refers to the
       gate one to one.
     - blocker
     - The model turns the stage's flicker into phase noise. See S3 for the
       levers that remain.
     - model bench (hr_sndr row)
     - not built yet, listed as pending
   * - DR3
     - A voltage-set LP gate lets the rest frequency fall three to five times at
       the slow corner, which then needs 15 to 33 uW at typical.
     - blocker
     - The LP level comes from a replica stage under a follower replica, fed by
       IREF, so VRING tracks the ring's thresholds.
     - rest bench at every corner, power bench, bias bench
     - fixed in the schematic for one channel: 2.07, 1.71, 2.06 MHz at typ, slow, fast (bias bench), a ratio of 1.21 from typ to slow. The whole-converter rest bench gives 2.02 MHz at fast and does not run through at typ and slow ('timestep too small'), so rows lp_rest_p and lp_rest_n stay pending.
   * - DR4
     - The code window overflows at the fast corner (25 mVp tone, offset and
       quantisation pass 21 LSB).
     - major
     - Phase counted over several ring periods by a counter on tap 0 (now mod
       168, see S1 and S2).
     - logic bench cases next to every counter edge, system bench at the fast
       corner
     - fixed in the logic (mod 168). Logic bench: failures = 0.
   * - DR5
     - A 0.9 V HR gate cannot give the planned VRING, and the ladder's top rises
       above the IREF mirror's compliance at 1.08 V. An ideal bench current
       source hides the dropout.
     - major
     - Body tied to source, rsil of 1 kOhm, HR tap at most 0.93 V at the slow
       corner. Every bench feeds IREF from a PMOS mirror.
     - bias bench (both taps and the mirror's drain-source voltage, rows
       hr_tap_ceiling and iref_compliance)
     - fixed. HR tap 0.900 V at slow, mirror drain-source voltage 0.355 V at slow (bias bench).
   * - DR6
     - The ladder's output resistance and the two gates' capacitance leave the
       gates 30 to 130 mV short of the new level when SETTLE falls.
     - major
     - Settle window of at least eight time constants, or a buffered bias.
     - settle bench (row gate_settle), modechange bench (row mode_settle)
     - fixed. Gate error when SETTLE falls 0.004, 0.028, 0.0007 mV at typ, slow, fast (settle bench). The modechange bench is not built yet.
   * - DR7
     - SETTLE fell with reset, so with RST_N released 2 us after the supply
       ramp the gates froze near 0.26 V and VALID rose on stopped rings.
     - major
     - The settle count runs again after reset release.
     - system bench from the supply ramp (row startup)
     - fixed in the logic. The system bench from the supply ramp does not run through yet (see DR9).
   * - DR8
     - A shifter that toggles from the slow corner's LP swing rises in 3 to 5 ns
       and falls in 0.2 ns, so HR samples carry 2 or 3 stale bits.
     - major
     - Decode by counting ones. Shifter rise and fall within 1 ns of each
       other in HR.
     - shifter bench (row shifter_skew), logic bench cases with three stale
       bits, system_hr bench
     - decoder fixed (logic bench with 1 to 3 stale bits). Shifter delays from the shifter bench in CI.
   * - DR9
     - The whole circuit is too slow in ngspice for a 30-minute CI at the
       plan's assumed rate of 200 time points a second.
     - major
     - Short segments and settled starts, and the time-point rate measured on
       the first whole-circuit deck.
     - run times in the README
     - open. The whole circuit has 2,102 PSP devices. HR ran less than 0.3 us in 18 minutes, so system_hr is a long bench outside CI. The LP system bench stopped on 'timestep too small' at 8.5 us.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 20 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - S1
     - Two free-running toggles, one on each edge of tap 0, can wake up in
       either relation. In the wrong one every change of trusted toggle adds a
       false 42 LSB, for as long as the part runs, and the fixed start phases
       of the benches can hide it.
     - major
     - The falling-edge flip-flops copy the rising-edge counter instead of
       toggling on their own, so the relation holds by construction.
     - logic bench from all 16 counter states at both tap-0 levels
     - fixed. Logic bench from all 16 counter states at both tap-0 levels: failures = 0.
   * - S2
     - Sound present when SETTLE falls becomes a lasting offset, so the code
       swings from zero to twice the peak. A full-size HR tone released at its
       crest reaches -46 LSB and reads as +38, and LP at the fast corner reads
       -60 as +24.
     - major
     - One more period bit a ring: phase mod 168 and CODE[7:0], so the window
       holds twice the peak plus offset.
     - logic bench window cases; a mode change released at the crest of a
       full-size tone
     - fixed in the logic (mod 168, CODE[7:0]). The crest-release case belongs to the modechange bench, which is not built yet and is listed as pending.
   * - S3
     - 1.6 times the ring's gate area gains only 2 dB of flicker and breaks the
       LP power limit. About 3.2 times would be needed for 66 dB, which costs
       about 19 uW in LP.
     - major
     - Gate area is not a lever. HR SNDR closes through lower distortion at a
       node near 200 fF, shown on the model at every corner before layout, or
       LP gets its own smaller rings.
     - model bench (hr_sndr row)
     - not built yet, listed as pending

Review of the changed plan
--------------------------

These cases were worked from the specification and the changed plan alone,
with short ngspice runs of the follower, one ring, a bias replica and the
shifter devices.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 20 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - R1
     - The follower alone (30/0.5 um, 0.85 V gate, 40 uA, 1.5 pF microphone
       and 0.3 pF pad) gives 159 nV/rtHz a side at 1 kHz (tt), 270 (ff) and
       128 (ss), so 225, 382 and 181 nV/rtHz differential against 60. About
       96 nV is gate-current shot noise and 127 nV flicker. Shot noise grows
       and flicker falls with area, so the best area reaches about 221 nV.
     - blocker
     - None inside this architecture with an sg13_lv follower and a 1.5 pF
       source. The row keeps the gate term, and stays unmet with its best
       figure once three attempts are recorded.
     - noise bench at every corner, follower bench
     - open, as DR1. The full front end gives 294 nV/rtHz at typ.
   * - R2
     - A self-biased inverter's current grows about as exp(V/2nVT) while the
       ring's drive grows as exp(V/nVT), so a replica built from one stage
       over-corrects: 1.23 MHz at ff 85 C and 10.4 MHz (28 uW) at ss -40 C.
     - major
     - A replica that follows the ring's own current law, sized at the
       ring's current density.
     - rest bench at every corner, bias bench
     - fixed. Two stage copies with an rppd shunt, LP rest 2.07, 1.71, 2.06 MHz at typ, slow, fast (bias bench).
   * - R3
     - An HR level stacked on the LP replica level reaches about 1.21 V at
       ss -40 C, above VDDA. The gate parks at 1.04 V and the IREF mirror
       delivers 0.29 uA.
     - major
     - Set the HR level from its own reference, not on top of the LP level.
     - bias bench (rows hr_tap_ceiling and iref_compliance)
     - fixed. The HR tap comes from a divider from VDDA, 0.900 V at slow.
   * - R4
     - A 0.35 V rppd step at 0.5 uA is 700 kOhm, so 5 pF of gates settle to
       1 mV in about 25.4 us, just over the 128-clock HR window.
     - major
     - Drive the HR step with more current, or buffer it, and shorten the
       HR window.
     - settle bench (row gate_settle)
     - fixed. The gates reach 1 mV of the HR level 12.7, 15.9 and 11.6 us after the change, inside 25 us (settle bench).
   * - R5
     - The LP-to-HR change needs 3 + 128 + 4 HR clocks (26.4 us) of both
       rings at about 5 time points a nanosecond, so about 2.4 hours a corner
       at 15 time points a second.
     - major
     - Shorten the HR window after R4, run corners in parallel, and keep
       whatever still does not fit as a make target with recorded results.
     - run times in the README
     - open, as DR9. The modechange bench is not built.
   * - R6
     - The plan's verification table has no bench for the model, the
       model's agreement with the transistors, or the mismatch run.
     - major
     - Add them: model and agree as command benches, mismatch as a seeded
       deck of 30 samples.
     - the pending list until they are built
     - open. Listed as pending.
   * - R7
     - If the mode synchroniser were not reset, MODE held high through reset
       would never count as a change, and MODE_A would stay in LP.
     - minor
     - The logic restarts the count whenever the synchronised mode differs
       from MODE_A, and the synchroniser is reset.
     - logic bench (mode held high through reset)
     - wrong for the logic as built: already handled

Review of the first cut
-----------------------

The first cut was read as built and its slowest parts timed with short runs at
the typical corner. These cases led to the plan's second version.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 20 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - F1
     - The whole circuit (2,102 PSP devices) could not be simulated in CI.
       The core with the first cut's 42 shifters ran at about 200 s a
       simulated microsecond in LP and stopped on 'timestep too small'.
     - blocker
     - Sampling flip-flops and period counters in the logic (d_cosim in
       ngspice), a shifter of at most 8 devices, a simulated-time budget for
       every bench.
     - rate probe (make rate), rows function, function_clean, startup,
       function_hr, function_hr_clean
     - fixed. Six-device shifter; the whole circuit runs LP at about 26 s
       and HR at about 300 s a simulated microsecond. The five function rows
       are met at typ, and function, function_clean and startup at every
       corner (system, system_hr).
   * - F2
     - The first cut's 42 shifter latches started metastable at the
       operating point.
     - major
     - Every bench starts its latches decided.
     - system bench from the supply ramp, shifter bench from both start
       states
     - fixed. The shifter has no latch. Benches that start from an operating
       point hold tap 0 of each ring low in it, so every stage and shifter is
       decided.
   * - F3
     - The 128-clock HR settle window made the mode-change bench hours long.
     - major
     - HR ladder on only in HR with a low source resistance, HR count of
       about 16 clocks.
     - settle bench (row gate_settle) at every corner, modechange bench
     - fixed. The ladder feeds its own HR replica (29 to 50 kOhm). Gate error
       when SETTLE falls 0.305, 0.409, 0.313 mV at typ, slow, fast (settle
       bench, with the widened settle switch), HR count 16 clocks. The
       modechange bench gives valid codes 4.64 us after MODE at every corner.
   * - F4
     - The noise bench gave 1879 nV/rtHz at fast, read as leakage of the gate
       node (136 pA).
     - blocker
     - The node's own leakage well under the follower's gate current at
       85 C, and the second and third attempts at the noise row.
     - follower bench (node leakage apart), noise bench terms at every corner
     - cause corrected: the 136 pA is the follower's own gate-drain overlap
       tunnelling in LP. With the widened settle switch the node leaks -7.7 pA
       in LP and -0.45 pA in HR at fast, 17 and 16 times less than the
       follower (follower bench). The noise row stays unmet after three
       attempts (see Design notes).
   * - F5
     - After SETTLE falls the gate drifts by the pseudo-resistor's drop, so
       the LP ring starts well below its rest frequency.
     - major
     - The LP level allows for the drop, or the drop rows are met.
     - rows lp_rest_release, pseudores_drop_lp, pseudores_drop_hr
     - fixed in LP, open in HR. The LP replica's shunt is 1700 um, so with
       the gates at the bias level the rings run at 2.28, 2.23 and 1.99 MHz
       at typ, slow and fast (rest bench), and the extracted core at 2.21,
       2.16 and 1.95 MHz (core_rest). The LP drop is -38.1, -37.5 and
       -24.4 mV (follower bench). The HR drop stays at +170.2 mV at slow
       after three attempts (Design notes). At ss, -40 C and 1.32 V with the
       passives at bcs the released level gives 0.75 MHz (crossing table).
   * - F6
     - The rest bench simulated the whole converter twice and did not run
       through at typ and slow.
     - minor
     - Bias, pseudo-resistors, core and shifters only, about 5 us of LP.
     - rest bench at every corner
     - fixed. About 2 to 3 minutes a corner.

Review of the plan's second version
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 20 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - C1
     - The budget of 8 s a microsecond in LP assumed that the shifters add no
       time points.
     - blocker
     - Rate measured before sizing any whole-circuit bench. Targets 10 s and
       200 s a microsecond, looser reltol only where a core run allows it.
     - rate probe, README run times
     - measured. Core with 42 shifters and bridges: 42 s a microsecond in LP
       and 214 s in HR at typ, against 1.4 and 17.5 s for the core alone.
       The bridges double the LP time points. Looser reltol moved the ring
       frequency 0.45 to 2.7%, so it is not used. The LP target is missed.
   * - C2
     - A shifter qualified at 0.30 V at every corner would be 3.5 times short
       at fast.
     - major
     - The shifter toggles at each corner's own LP tap level.
     - shifter bench with VRING from the bias generator and a follower
     - fixed. It toggles from 0.322, 0.397 and 0.209 V at typ, slow, fast and
       at both crossings.
   * - C3
     - With the drain at VDDA a wider, shorter follower draws more gate
       current.
     - major
     - The width lever only with the drain held near the gate.
     - follower bench, drop rows, noise bench gate term
     - checked by sweep. Holding the drain 50 mV above the gate cuts the LP
       gate current 45 times but doubles it in HR, and it needs a drain bias
       that the follower's ports do not provide. Not applied.
   * - C4
     - A single 45-bit d_cosim input reads bits 32 to 44 wrongly under
       Icarus.
     - minor
     - Ports of at most 32 bits, high part first.
     - cosimulation smoke run with a walking one across every input
     - fixed. smoke_walk_errors = 0 over all 45 inputs (make logic-smoke).

Review of the changed plan as built
-----------------------------------

The plan as built (sampling in the logic, six-device shifter, HR ladder on its
own replica, 10 ps logic precision) was read from the specification and the
plan alone, with short ngspice runs.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 20 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - A1
     - The agreement row has no bench, and five inputs of 128 LP clocks take
       hours on the whole circuit.
     - major
     - An agree bench with the five inputs as separate runs.
     - agree bench
     - open. Listed as pending with the model.
   * - A2
     - Nothing measures the tuning curves and the stage noise that the model
       needs at each corner. HR runs at 22.3 MHz at typ and 14.1 MHz at slow
       with the gate at 0.93 V.
     - major
     - A tuning bench inside the model's command bench at every corner.
     - model bench
     - open. Listed as pending with the model.
   * - A3
     - The whole-circuit benches exceed the 30-minute aim: about 236 s a
       microsecond in HR and 25 s in LP.
     - major
     - A CPU table, corners run as parallel jobs.
     - README run times, CI wall time
     - measured. The modechange bench is the longest run (see README).
   * - A4
     - The shifters' static current is drawn from VDDD, which the power rows
       do not count: about 3.5 uW at typ and 11 uW at fast in LP.
     - major
     - Report VDDD beside VDDA, and cut the diode-branch current.
     - power bench (lp_vddd_ua, hr_vddd_ua)
     - open. 10.8 uA in LP (gates settled) and 77.3 uA in HR from VDDD at
       typ (power bench).
       A Wilson-mirror shifter without static current missed the HR skew at
       slow (Design notes).
   * - A5
     - MODE and CLK change together, but VALID only falls three clocks later,
       so two codes that straddle the rate change come out with VALID high.
     - minor
     - State the order: CLK changes rate only after VALID has fallen.
     - datasheet
     - open in the logic. The datasheet states the order.
   * - A6
     - d_cosim adds its own 1 ns output delay by default.
     - minor
     - delay=10p on the d_cosim model.
     - every whole-circuit bench and the smoke run
     - fixed.
   * - A7
     - An NMOS-only settle switch would be off at the HR level at slow, and
       only the LP-to-HR change had an error figure.
     - minor
     - A transmission gate, and error figures for the other changes.
     - settle bench (lp_settle_error_mv), system bench from reset
     - the switch is already a transmission gate. HR to LP leaves 3.0 mV at
       slow after 16 LP clocks with the 1700 um LP shunt (settle bench).

Review of the plan with the released LP level
---------------------------------------------

The plan with the longer LP shunt, the rest bench's shadow channel and the
noise bench on the extracted core was read from the specification and the
plan alone, with short ngspice runs of single cells.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 20 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - R2-1
     - Ring taps tied to VRING draw 200 uA through the NMOS, and taps held at
       a fixed 0.56 V leave the follower at 0.41 uA, so either would put the
       follower far from the running ring's 39 uA in the noise bench.
     - blocker
     - Hold the stopped ring so that the follower carries the ring's mean
       current.
     - noise bench operating point
     - not a fault of the bench. Its taps are driven by controlled sources
       that follow VRING, so the NMOS current comes from those sources and
       the follower carries the 14.3 kOhm stand-in's 38 uA at typ (VRING
       0.548 V). The stand-in keeps its typical value at the other corners.
   * - R2-2
     - The HR gate also settles away from the bias level, 166 mV lower at
       ss, -40 C and 1.08 V in the reader's own cell.
     - major
     - A settled HR level at every corner, kept in the linear range.
     - follower bench (row pseudores_drop_hr)
     - open. +170.2 mV at slow after three attempts (Design notes), pending.
   * - R2-3
     - The LP level is mostly IREF times the rppd shunt, and the slow corner
       pairs ss with rppd wcs, the easy case. With rppd at bcs the shunt is
       about 18% lower.
     - major
     - Size for ss with rppd bcs, or derive the level from a ratio.
     - crossing runs with the passives at the opposite corner
     - open. 0.75 MHz just after SETTLE falls at ss, -40 C, 1.32 V with bcs
       passives (rest and core_rest), listed as pending.
   * - R2-4
     - The LP budget does not add up. Two rings at 2.3 uA take 5.5 uW, and
       the shifters' VDDD current adds more.
     - major
     - Redo the budget at the settled level, and name the supplies that the
       row covers.
     - power bench
     - fixed in the plan. The row covers VDDA. Settled LP power 6.07 uW at
       typ, and 10.8 uA from VDDD (pending).
   * - R2-5
     - The power bench took LP power with the gates at the bias level, not at
       the settled level, which draws more.
     - major
     - Take the power bench's gate level from the shadow channel.
     - power bench
     - fixed. 6.07 uW settled and 3.93 uW at the bias level at typ (Design
       notes).
   * - R2-6
     - HR to LP, the gates must fall about 0.35 V through the LP level's
       source in 16 LP clocks, and the longer shunt raises its resistance.
     - major
     - State the settle time, and lengthen the LP count if needed.
     - settle bench (lp_settle_error_mv)
     - measured, no row. 0.11, 3.01 and 0.10 mV after 16 LP clocks at typ,
       slow and fast, 4.40 mV at ss with bcs passives (crossing runs).
   * - R2-7
     - The shadow channel has a fixed DC ring load and none of the pad's
       leakage, so its level can differ from the real gate's.
     - minor
     - Set the load from the ring's mean current at each corner, and compare
       with a long transient of one channel.
     - rest and power benches
     - open. No long transient was run for the comparison.
   * - R2-8
     - The plan offers no route to 60 nV/rtHz.
     - major
     - A route that meets the row, or the row pending with its analysis.
     - noise bench
     - open. Pending after three attempts with its analysis (Design notes).
   * - R2-9
     - The specification asks for a cross-coupled level shifter, and the
       shifter has no latch and draws static current.
     - minor
     - Justify the change and count its power.
     - shifter and power benches
     - open. The cross-coupled shifters that were tried did not toggle at
       the fast LP level (Design notes). VDDD current is pending.
   * - R2-10
     - The table implies about 135 fF a ring node, while the SNDR text
       assumes about 200 fF.
     - minor
     - One node capacitance throughout.
     - power bench on the drawn core
     - open in the plan's text.
   * - R2-11
     - Each channel's LP offset depends on its settled gate level, and the
       mismatch bench leaves out the pseudo-resistors and the gate current.
     - minor
     - Mismatch runs with shadow channels, settled offsets in both modes.
     - mismatch bench
     - open.

Review of the plan with the model, the flow and the agree bench
---------------------------------------------------------------

The plan with its new Model section, the agree bench outside CI and the
logic's flow was read from the specification and the plan, with the model's
code and logs for facts. No simulation was run for the review.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 20 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - R3-1
     - The SNDR rows leave out the front end's noise. At fast the LP figure
       is 60.5 dB, but 39.5 dB with the front end's 2,249 nV/rtHz, below 44.
     - major
     - Judge the rows on the figures with the front end's noise.
     - model bench
     - not changed. The locked rows name the figures without it, as the
       plan does, and the model prints both. The LP figure with the front
       end's noise at fast is given in the datasheet beside the HR noise row,
       which is pending.
   * - R3-2
     - The HR sweep ran up to the whole code window, but sound present when
       SETTLE falls adds an offset of up to its peak. At fast the peak sat at
       -4 dBFS, where such an offset wraps the code.
     - major
     - Keep the sweep within the signal's half of the window, less the
       offset bound.
     - model bench, tests/test_model.py
     - fixed. The sweep stops at (42 - 6) / 84 of full scale. The HR peak is
       69.7 dB at typ and 70.1 dB at fast, both at -8 dBFS, against 69.7 and
       71.6 dB before (model bench). At slow the peak lies at -16 dBFS and
       does not move.
   * - R3-3
     - The SNDR band starts at bin 5, 385 Hz in HR (76.9 Hz bins). The gate
       current's shot noise falls as 1/f^2, so the band's low end counts,
       and the figures with the front end's noise read low.
     - major
     - Lengthen the record to reach 20 Hz, or integrate the front end's
       density over the band.
     - model bench
     - open. The rows' figures carry no front-end noise, and ring flicker is
       the only other low-frequency term.
   * - R3-4
     - The agree row can never be met in CI while the bench runs outside it.
     - major
     - Bring the bench into CI, for example by sampling the taps in Python
       instead of through bridges.
     - agree bench
     - open. Listed as pending with its figure and run time.
   * - R3-5
     - Mismatch runs at typ only. At slow the HR gate sits on a steep curve,
       where the 6 LSB offset spread becomes a gain spread of several
       percent, beyond the 3% bound that the model uses.
     - major
     - Mismatch samples at each corner, with per-corner bounds in the model.
     - mismatch bench, model bench
     - open. The locked mismatch rows are at typ, and hr_sndr already misses
       at slow.
   * - R3-6
     - The taps' 1.5 ns bound exceeded the 1.36 ns left by four tap events
       at 40 MHz less the 1 ns skew, and PH's latency was not counted.
     - minor
     - Tighten the bound.
     - flow bench
     - fixed. The bound is 1.0 ns. The flow bench then gives setup slacks
       of 0.45 ns at the slow library corner and 0.78 ns at the fast one.
   * - R3-7
     - The model treats the rings as independent, but rings at nearly the
       same frequency pull, so small inputs may fall in a dead zone that the
       five agree points cannot see.
     - minor
     - A whole-circuit LP run at half an LSB of differential input.
     - agree bench
     - open.
   * - R3-8
     - HR to LP, the gate error at slow is 3.01 mV after 16 LP clocks.
     - minor
     - Lengthen the LP count or state the error.
     - settle bench
     - open, as R2-6.
   * - R3-9
     - The plan calls 60 minutes CI's limit, while the specification aims at
       30.
     - minor
     - Quote the aim and list what is over it.
     - README run times
     - fixed in the plan's text.

Review of the converter with its model, and of the third version
-----------------------------------------------------------------

The converter was read as built after the model, flow and datasheet landed,
and the changed plan (third version) was read again from the specification
and the plan. These findings carry the identifiers of that review.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 20 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - G1
     - HR SNDR is 58.6 dB at slow (model). The HR gate settles at 0.730 V
       against a bias of 0.900 V, so the HR rings run at 3.3 MHz on the foot
       of their curve.
     - blocker
     - A pseudo-resistor whose current is set from IREF through a replica.
     - follower bench, model bench, noise bench
     - fixed. The HR gate sits within 40 mV of its bias at every corner and
       crossing (follower bench), and hr_sndr is met at every corner (model
       bench, figures in the README).
   * - G2
     - The same drift raises the LP rings from 2.3 to 3.3 MHz over seconds at
       typ, and the LP level follows an rppd shunt (0.75 MHz at ss -40 C
       1.32 V with bcs passives).
     - major
     - The set pseudo-resistor current, and an LP level that does not hang on
       an rppd's ratio to IREF.
     - rest bench, crossings
     - fixed. The released and settled LP rings agree within 4% at typ and
       slow, and the LP level stands on MOS stacks with no resistor, so the
       released rings keep 2.53 to 2.89 MHz at the crossings. At fast the
       settled rings run 38% above the released ones (-36 mV LP drop).
   * - G3
     - The mirror-comparator shifter draws 10.8 uA from VDDD in LP at typ,
       about 13 uW, twice the LP analog power.
     - major
     - A cross-coupled shifter with no static current, at most 8 devices.
     - shifter bench, power bench, rate probe
     - open. Pending as vddd_power.
   * - G4
     - Row agreement ran outside CI, because one whole-circuit LP run of 128
       clocks took 75 to 139 minutes.
     - blocker
     - The agree bench on the analog transistors, ring phases counted at the
       clock edges, in the converter's sign-off.
     - agree bench
     - fixed. The agree bench runs in the sign-off at typ (1.41% in the
       clean-clone CI, 27.5 minutes). The whole circuit reads 2.98% of span
       above it at +60 mV, listed as agree_whole_circuit.
   * - G5
     - Row core_lp_rest stays pending because the drawn core's configuration
       lists the bias cells, which have no layout.
     - minor
     - The configuration lists only vco_core, and core_rest includes the
       bias cells' schematics in its deck.
     - core_rest bench
     - fixed.
   * - G6
     - The model's amplitude sweep stops at half the mod-168 window, where
       the SNDR at typ and fast is still rising.
     - minor
     - One more period-count bit per ring (mod 336, CODE[8:0]).
     - logic bench, model bench
     - fixed. The logic bench starts from every counter state at both PH
       levels, and the model's HR peak lies inside the sweep at every corner.
   * - G7
     - hr_noise is out of reach after three recorded attempts.
     - note
     - The locked row carries the records and stays printed as unmet.
     - noise bench
     - recorded in the locked row.
   * - H1
     - Five whole-circuit agree runs do not fit in CI.
     - blocker
     - The agree bench simulates the analog transistors and counts phases
       at the clock edges. The whole-circuit benches hold the logic to the
       same arithmetic.
     - agree bench, agree-full once
     - fixed. See G4.
   * - H2
     - The HR gate current changes sign between corners, so only a set current
       of about 1.9 to 3.2 pA meets both the drop at fast and the noise at typ.
     - major
     - Size per direction from the follower bench at the bias level.
     - follower bench, noise bench
     - fixed. About 1.8 pA set in HR, drops within 40 mV at every corner and
       crossing, 289 nV/rtHz at typ (noise bench). The hold and follower
       mismatch gives 1.9 LSB of HR offset at 3 sigma (make hold-mismatch).
   * - H3
     - An LP set current of 33 pA makes the gate a 1.27 ms high-pass, which
       takes 2% of the span from a DC step over the agree record.
     - major
     - Size LP from the 33 pA bound and give the model the gate's high-pass.
     - agree bench, model test
     - fixed. With the LP drain cascode the LP hold sets about 4 pA (a
       12.4 ms time constant at typ), the model carries the high-pass from
       its own front-end run, and the agree bench is within 2% (README).
   * - H4
     - A bias line that moves by 0.47 V between modes settles in
       milliseconds on pA currents.
     - major
     - One bias line for both modes, LP's conductance switched in beside it.
     - settle bench to 1 ms, modechange bench with a tone
     - fixed. The line follows BIAS through a 20 nA replica and is within
       1.1 uV of its value when VALID rises (settle bench); the modechange
       bench releases SETTLE at the crest of a 1 kHz tone.

Review of the gate hold and the doubled window
----------------------------------------------

The plan was changed for the set-current gate hold, the mod-336 code window
and the model's gate high-pass. One fresh reader, given the specification and
the changed plan only, worked cases through it by arithmetic. The reader used
a 2.25 pF gate node and the weak-inversion law for the hold, where the
simulated circuit has 1.83 pF (model bench) and the hold's own curve.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 20 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - J1
     - The hold's shot noise, 4q times its set current on the saturated
       side, is about 161 nV/rtHz differential at 1.8 pA, far above the HR
       noise row of 60 by itself.
     - blocker
     - None within this architecture. The row is out of reach after three
       recorded attempts and stays unmet with its best figure. The set
       current was lowered from 2.7 to 1.8 pA so that the total stays below
       the first cells' 294.5 nV/rtHz.
     - noise bench, pseudo-resistor term printed apart
     - open, hr_noise pending. 285.2 nV/rtHz at typ with a 185.6 term from
       the pseudo-resistors (noise bench, extracted core).
   * - J2
     - Rows hr_sndr and lp_sndr judged the model without the front end's
       noise and from 385 Hz (HR) or 190 Hz (LP).
     - blocker
     - Judged figures add the front end's noise from 20 Hz; LP drain cascode.
     - model bench
     - open for HR (pending), closed for LP.
   * - J3
     - A large HR tone pumps the gate's mean down through the hold's
       exponential side, about 24 mV at the top of the sweep, which the
       model's linear high-pass leaves out.
     - major
     - A transient of the hold and gate node with a full-size 1 kHz tone,
       and the shift fed to the model where it matters.
     - make gate-pumping (schematic, outside CI)
     - open, pending key gate_pumping. The shift is 15.4, 24.4 and 12.6 mV
       at typ, slow and fast at the top of the sweep, and the model leaves it
       out.
   * - J4
     - Mismatch of the two holds gives an HR offset of the settled gates of
       3.5 to 11 LSB (3 sigma), which the 6 LSB bound of the mismatch bench
       leaves out.
     - major
     - A hold of four times the area at the same set current, and a
       mismatch run of the holds, the line replica and the followers.
     - make hold-mismatch (30 samples, schematic, outside CI)
     - fixed in the cell. 1.9 LSB at typ with the 0.3/240 um hold, against
       5.8 with 0.15/100 um. Pending as hold_mismatch while no row holds it
       in CI.
   * - J5
     - The HR whole-circuit benches would take 40 to 74 min a corner from the
       LP agree rate.
     - major
     - None needed. The measured rates are lower (system_hr 19.6 min and
       modechange 16.6 to 25.5 min in the last clean-clone CI).
     - CI run times in the README
     - closed by measurement.
   * - J6
     - The hold's size against its 300-device replica gives 1.33 pA by
       square count, not 1.8 pA.
     - minor
     - The 1.8 pA comes from the simulated hold and replica at their own
       lengths (2 and 100 um), where short-channel effects part from a
       square count. The cell's notes give both sizes.
     - follower bench
     - closed.
   * - J7
     - The 20 nA sink may leave saturation where the line sits low in LP.
     - minor
     - The sink is one long uncascoded device, which stays saturated at the
       0.19 V that the line reaches at ff 85 C in LP.
     - bias and settle benches
     - closed.
   * - J8
     - The plan's LP settled frequency (3.4 MHz) and hold claims are from the
       diode pair, and the power bench starts at the bias level.
     - minor
     - The operating point table follows the rest bench. The power bench
       already takes the settled level from its shadow channel.
     - rest and power benches
     - closed with the table.
   * - J9
     - The 1 TOhm hold of the model's front-end operating point would add
       13.7 nV/rtHz if it were noisy.
     - minor
     - It is noiseless in that deck and appears in no row's figure.
     - model front-end deck
     - closed.
   * - J10
     - The hold is nonlinear, so a DC step of the agree bench decays at a
       different rate on each side from the model's linear high-pass, about
       1.5 % of the span by arithmetic.
     - minor
     - The agree bench simulates the holds themselves, and its figure shows
       the difference.
     - agree bench
     - open until the CI figure.
   * - J11
     - With 3-bit period counters, PH drives more clock pins than the 10 fF
       tap-0 estimate holds.
     - minor
     - Recount the PH load in the whole-circuit deck.
     - whole-circuit benches
     - closed. Tap 0 now carries 12.8 fF (three counter clock pins, the
       inverter and a D pin). The shifter bench still times tap 10 with a
       D-pin load.
   * - J12
     - The line settles in about 3 us after a mode change, not well under a
       microsecond.
     - note
     - The settle switch bypasses the holds while SETTLE is high, and the
       line is within 1.1 uV of its value when VALID rises (settle bench).
     - settle bench
     - closed.

The reader found sound: the mod-336 arithmetic and its LSB, the 45-bit logic
input with the counters inside the logic, VALID four clocks after SETTLE with
3-bit counters, the HR ladder's settling with the line replica's 20 nA on
BIAS, the HR high-pass at typical and slow, the LP hold at ff 85 C and the
small rectification at the LP test tone.

Review of the LP drain cascode
------------------------------

The plan was changed for a drain cascode on each follower in LP, with its
line VCASC and the HR bypass from the bias generator, each follower's drain
on its own pin of the drawn core, a 28 times longer LP hold, and the model's
SNDR reading from 20 Hz with the front end's noise. One fresh reader, given the
specification and the changed plan only, worked cases through it by
arithmetic. The reader took 2.25 pF for the gate node and 1.8 pA for the HR
hold at every corner, where the model bench gives 1.83 pF and the follower
bench a set current of 3.0 pA at slow.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 20 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - K1
     - At ss 1.08 V the bypass leaves the follower's drain only 0.12 V above
       a 0.93 V HR gate, and the interpolated net gate current of 1.9 pA
       exceeds a 1.8 pA hold, so the gate finds no rest within 40 mV.
     - major
     - None. At slow the follower bench gives +0.81 pA against a set current
       of 3.0 pA, and a drop of +7.4 mV.
     - follower bench at slow; make crossings
     - closed at the corners. ss at 85 C and 1.08 V is not among the
       corners or crossings and was not run.
   * - K2
     - After power-up the LP gates are still below the bias when SETTLE
       first falls, and with about 6 pA of hold current they take about
       20 ms instead of 1 ms to reach it.
     - major
     - The bias generator's PMOS mirror into the LP replica runs at 260 nA
       instead of 40 nA, so the LP bias is nearly up when SETTLE falls.
     - system bench, LP function rows; start-up runs of its deck
     - closed. BIAS is within 0.3 mV of its level when SETTLE first falls
       at typ, slow and fast (Design notes, LP start-up at the slow corner).
   * - K3
     - The benches leave out the cascodes, so the LP gate current, corner
       and noise would be measured on the old circuit.
     - major
     - vcoadc_front holds both cascodes, so every bench through
       vcoadc_analog has them, and every deck with a follower feeds its
       drain through one. The plan now says so.
     - test of the decks: every follower drain and core drain pin has its
       cascode
     - closed.
   * - K4
     - A 1/f^2 front-end noise from 20 Hz sits in about 14 independent
       bins, so one record reads it with about 1 dB of scatter, enough to
       decide a gating LP row by the seed.
     - major
     - The front end's in-band noise is integrated from its density through
       the high-pass and added as a power to each record's noise. One
       sampled record is still printed beside it as a check.
     - model tests, known answers of the added term and of a sampled record;
       model bench, the sampled figures
     - closed.
   * - K5
     - At an HR to LP change the drains fall by about 0.57 V and pull VCASC
       down through the cascodes' gate capacitance, about 0.4 V, for about
       3.4 us from the 20 nA source.
     - minor
     - The plan no longer says that VCASC stays put at a change of mode. The
       settle bench prints the line's error when VALID rises in LP.
     - settle bench, lp_cascode_error_mv
     - closed.

The reader found sound: the follower's and the cascode's saturation in LP at
the corners and crossings, the bypass's headroom, the coupling between the
channels through VCASC, the bypass's off-leakage, the order of the lines at
power-up, the agree bench's droop with the longer LP hold, and the cascode
line's power. It also noted that the LP row is met because the band starts at
20 Hz, as the locked rows state.

Review of the ring hold
-----------------------

The plan was changed for a hold device on tap 0 of each ring and the logic's
HOLD, which is high during reset and for the first 12 clocks of every settle
count. One fresh reader, given the specification and the changed plan only,
worked cases through it by hand. L1 is the fault that the change answers.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 20 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - L1
     - With mismatch a ring powered up from the ramp kept three edges (2 of
       10 samples at typ).
     - major
     - An NMOS holds tap 0 low while HOLD is high.
     - powerup bench, every corner
     - closed.
   * - L2
     - VDDA comes up 20 us after VDDD and RST_N are released, so HOLD falls
       before the ring supply has risen and the rings start unheld.
     - medium
     - The datasheet asks that RST_N stay low until VDDA and VDDD are both
       within their range. The benches release RST_N at the end of the ramp,
       the earliest time allowed.
     - powerup bench, system bench
     - closed by the operating condition. A VDDA that rises later than RST_N
       is outside it and was not run.
   * - L3
     - While tap 0 is held low, tap 20 is low too, so shifter 20 sees both
       inputs low and its node is left floating.
     - minor
     - None. VALID is low while HOLD is high, and the first rising edge of
       tap 0 after HOLD falls drives the node again, 8 clocks before VALID.
     - system bench, function rows after the power-up
     - closed at typ. In a rerun of the system bench at typ with the
       shifter's nodes saved, the node drifts from 0.71 to 1.04 V during the
       hold, the output stays low, and VDDD draws 2.9 uA against 11 uA
       running. Slow and fast were not run.
