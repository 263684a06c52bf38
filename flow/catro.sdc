current_design catro_logic

set period 6.25

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.15 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_8 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]
set_max_transition 1.0 [current_design]

# port groups
set samples [get_ports {ph_p[*] ph_n[*]}]
set counts  [get_ports {gs_p[*] hs_p gs_n[*] hs_n}]
set control [get_ports {test win_long}]
set async   [get_ports {rst_b ens_p ens_n ch_p[*] ch_n[*]}]

# The delays count from CLK at this block's port, because the sampler and
# counter flops are clocked ahead of the block's own tree. The counter's
# sample flops run on a copy of CLK delayed by a replica of the count path,
# so GS and HS arrive late in the cycle.
set_input_delay -clock clk -max [expr {0.2 * $period}] $samples
set_input_delay -clock clk -min 0.2 $samples
set_input_delay -clock clk -max [expr {0.4 * $period}] $counts
set_input_delay -clock clk -min 0.2 $counts
set_input_delay -clock clk -max [expr {0.2 * $period}] $control
set_input_delay -clock clk -min 0.2 $control

set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# asynchronous inputs
set_input_delay -clock clk 0.0 $async

# RST_B only reaches the reset synchronizer, ENS only the first stage of its
# synchronizer, and CH is read at least two clocks after the counter stopped.
# Their hold and removal checks are removed, and a bound of one period from
# the pin keeps the wire short.
set_false_path -hold -from $async
set_max_delay -ignore_clock_latency $period -from $async
