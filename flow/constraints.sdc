# Converter logic on sg13g2_stdcell, timed at the slow and the fast library corner

set clock_period [expr {1000.0 / 5.12}]
set ring_period [expr {1000.0 / 60.0}]

# Clocks
create_clock -name clk -period $clock_period [get_ports clk]

# PH_P and PH_N are tap 0 of each ring and clock the period counters. The HR
# ring reaches about 35 MHz at the fast corner, so 60 MHz leaves a wide margin.
create_clock -name ph_p -period $ring_period [get_ports ph_p]
create_clock -name ph_n -period $ring_period [get_ports ph_n]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# The rings run free of CLK and of each other. Every tap, PH itself and the
# counters clocked by PH are taken by the first sampling stage and resolved by
# the second, so these paths get no hold check and no setup check against CLK.
# They keep a bound instead, because the decoder reads stale bits only within
# four tap events (2.4 ns at 40 MHz, the fast HR ring with signal) and the
# shifters' skew takes 1 ns of that. The bound leaves room for PH's own
# latency, which -ignore_clock_latency does not count.
set_max_delay 1.0 -ignore_clock_latency -from [get_ports {sp[*] sn[*]}]
set_max_delay 1.0 -ignore_clock_latency -from [get_clocks {ph_p ph_n}] -to [get_clocks clk]
set_false_path -hold -from [get_ports {sp[*] sn[*]}]
set_false_path -hold -from [get_clocks {ph_p ph_n}] -to [get_clocks clk]

# The counters leave reset on CLK at any phase of PH. A counter that misses the
# first PH edge only shifts its ring's phase, which the first difference removes.
set_false_path -from [get_clocks clk] -to [get_clocks {ph_p ph_n}]

# RST_N and MODE are asynchronous and each enters a two-register synchroniser
set_false_path -from [get_ports {rst_n mode}]

# Ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# Outputs pass kit buffers in the analog top to a reader on the next CLK edge
set outputs [get_ports {code[*] valid settle mode_a hold}]
set_output_delay -clock clk -max 20.0 $outputs
set_output_delay -clock clk -min 0.0 $outputs

# 5% on-chip variation
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
