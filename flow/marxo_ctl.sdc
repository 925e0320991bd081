set clk_period 73.75

# CLOCK
create_clock -name clkraw -period $clk_period [get_ports CLKRAW]
set_clock_uncertainty -setup 0.2 [get_clocks clkraw]
set_clock_uncertainty -hold 0.05 [get_clocks clkraw]
set_clock_transition 0.3 [get_clocks clkraw]

# PORTS
# The macro drives CLKRAW from the buffer's last inverter (2.5/1 um) and EN from the clear's NOR (two 2 um
# PMOS in series, 1 um NMOS), each over about 100 um of wire: inv_1 (1.12/0.74 um) stands in, weaker than the
# first and about as strong as the second.
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports {EN CLKRAW}]
set_load 0.02 [get_ports {EN CLKRAW}]
set_load 0.01 [get_ports {CLK CLKOK}]
set_output_delay -clock clkraw -max [expr {0.2 * $clk_period}] [get_ports CLKOK]
set_output_delay -clock clkraw -min 0.0 [get_ports CLKOK]

# ENABLE
# EN is asynchronous to CLKRAW: it clears every flip-flop at once and reaches the count only through the
# two-flop synchroniser, so its release keeps a bound of a quarter period and no hold check.
set_max_delay [expr {0.25 * $clk_period}] -from [get_ports EN]
set_false_path -hold -from [get_ports EN]
