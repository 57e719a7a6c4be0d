# Synthesizer logic constraints

set clk_period 8.0
set io_budget [expr {0.2 * $clk_period}]

# Both clocks at 125 MHz, asynchronous to each other
create_clock -name ref_clk -period $clk_period [get_ports ref_clk]
create_clock -name fdiv -period $clk_period [get_ports fdiv]
set_clock_groups -asynchronous -group ref_clk -group fdiv

# 5 % on-chip variation at every corner
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Register port and analog controls on ref_clk
set_input_delay $io_budget -clock ref_clk [get_ports {reg_we reg_addr[*] reg_wdata[*]}]
set_output_delay $io_budget -clock ref_clk [get_ports {reg_rdata[*] lock en band[*] trim[*] cal zero pre}]

# Reset and the comparator and late flags are synchronised on ref_clk
set_false_path -from [get_ports {rst_n cmp up_late dn_late}]

# Modulus bits must change inside the window in which the divider reads them, measured by the divider
# bench from the fdiv rise at tt, ss and ff (earliest -2.98 ns, latest 2.51 ns); each bound takes the
# narrowest corner
set p_window_early -2.9792
set p_window_late 2.5133
set_output_delay -max [expr {$clk_period - $p_window_late}] -clock fdiv [get_ports {p[*]}]
set_output_delay -min [expr {-$p_window_early}] -clock fdiv [get_ports {p[*]}]
