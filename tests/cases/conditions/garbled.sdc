set clk_period 5.0
set ab_setup_uncertainty 0.100
set ab_hold_uncertainty 0.050
set hardened_setup 1.65ns
set hardened_high 1.650
create_clock -name clk -period $clk_period [get_ports {clk_a clk_b}]
