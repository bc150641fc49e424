# Jewelo logic, VDDH domain (times in ns)
set clk_period 40000

create_clock -name clk_h -period $clk_period [get_ports clk_h]

# comparator decisions
# dn_h and dp_h change on the falling analog clock edge and reach the logic
# through a level shifter held to 5 us. The budget adds the 0.13 us top delay
# of the clk_h shifter, so any skew between the two shifters is covered.
set decision_inputs [get_ports {dn_h dp_h}]
set_input_delay -clock clk_h -clock_fall -max 5130 $decision_inputs
set_input_delay -clock clk_h -clock_fall -min 0 $decision_inputs

# static host pins
# cal_sel and win_cycles are static and rst_n is released without regard to
# clk_h; a fifth of the period as budget still times reset recovery and
# removal inside the block.
set host_inputs [get_ports {rst_n cal_sel[*] win_cycles[*]}]
set_input_delay -clock clk_h -max [expr {0.2 * $clk_period}] $host_inputs
set_input_delay -clock clk_h -min 0 $host_inputs

# host and switch drivers
set_output_delay -clock clk_h -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay -clock clk_h -min 0 [all_outputs]

# on-chip variation
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
