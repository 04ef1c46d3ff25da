# arrayramp_ctrl constraints

current_design arrayramp_ctrl

# clock, 2 MHz
set clk_period 500.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 1.0 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# drivers and loads
# Every output drives the buffer of an analog block's switch or DAC bit, with
# its line, about 20 fF.
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# host pins
# The host changes rst_n, rst, intg, ch and gain from the same clock, within
# the first tenth of the period.
set host_pins [get_ports {rst_n rst intg ch[*] gain[*]}]
set_input_delay -clock clk -max [expr {0.1 * $clk_period}] $host_pins
set_input_delay -clock clk -min 0.0 $host_pins

# comparator
# The comparator fires on cmp_clk and its latched decision is read at the
# next rising edge. The decision is budgeted within half the period.
set_input_delay -clock clk -max [expr {0.5 * $clk_period}] [get_ports cmp]
set_input_delay -clock clk -min 0.0 [get_ports cmp]

# analog controls
# The switches, the trim DAC and the comparator clock need their levels in
# the first fifth of the period. int_rst, a1 and a2 also follow rst and intg
# through gates only, so those paths get the second tenth.
set_output_delay -clock clk -max [expr {0.8 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
