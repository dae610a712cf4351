set clk_period 5.0
set ab_setup_uncertainty 0.100
set ab_hold_uncertainty 0.050
set hardened_setup 1.650
set hardened_high 1.650
set hardened_open_latch 1.300
set hardened_open_flop 1.450
create_clock -name clk -period $clk_period [get_ports {clk_a clk_b}]
set_min_pulse_width -high $hardened_open_latch [get_clocks en]
set_min_pulse_width -high $hardened_high [get_clocks clk]
