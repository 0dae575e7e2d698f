set clk_period 6.4

current_design lock_detect

# ref and fb both run at 156.25 MHz with no fixed phase between them
create_clock -name ref_clk -period $clk_period [get_ports ref_clk]
create_clock -name fb -period $clk_period [get_ports fb]
set_clock_groups -asynchronous -group [get_clocks ref_clk] -group [get_clocks fb]

# early, late and enable are asynchronous and enter through synchronisers or reset pins.
# They are held to a fifth of the reference period, so the first stage sees a short,
# timed path for setup and hold.
set async_inputs [get_ports {early late enable}]
set_input_delay -max [expr {0.2 * $clk_period}] -clock ref_clk $async_inputs
set_input_delay -min 0 -clock ref_clk $async_inputs
set_output_delay [expr {0.2 * $clk_period}] -clock ref_clk [get_ports lock]

set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]
