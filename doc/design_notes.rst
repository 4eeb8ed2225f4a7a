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
taps fixed it. An exhaustive check showed that the decoder then tolerates up to
five stale bits.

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
