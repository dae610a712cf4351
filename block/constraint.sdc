current_design wardix_block

set clk_period 5.0
set io_delay 1.0

# Conditions of use of wdx_duplat_1 and wdx_dupdff_1 in doc/cells.rst, in ns
# 50 ps launch and 50 ps capture skew between the A and B clock pins, and 50 ps for hold
set ab_setup_uncertainty 0.100
set ab_hold_uncertainty 0.050
# hardened setup time of wdx_dupdff_1 at ss, seu_dupdff in signoff run signoff/wardix.toml;
# it covers wdx_duplat_1, whose figure at ss from seu_duplat is 1.475 ns
set hardened_setup 1.650
# hardened high time of wdx_dupdff_1 at ss, seu_dupdff in signoff run signoff/wardix.toml
set hardened_high 1.900
# hardened open times at ss: of wdx_duplat_1 for the enables, from seu_duplat, and of wdx_dupdff_1 for the
# clocks' low phase, from seu_dupdff, in signoff run signoff/wardix.toml
set hardened_open_latch 1.425
set hardened_open_flop 1.700

# clocks
create_clock -name clk -period $clk_period [get_ports {clk_a clk_b}]
create_clock -name en -period $clk_period -waveform [list [expr {$clk_period / 2}] $clk_period] \
    [get_ports {en_a en_b}]
create_clock -name cfg -period $clk_period [get_ports cfg_we]

# duplexed cells
set_clock_uncertainty -setup $ab_setup_uncertainty [get_clocks {clk en}]
set_clock_uncertainty -hold $ab_hold_uncertainty [get_clocks {clk en}]
set_min_pulse_width -high $hardened_open_latch [get_clocks en]
set_min_pulse_width -low $hardened_open_flop [get_clocks clk]
set_min_pulse_width -high $hardened_high [get_clocks clk]

# A pin's uncertainty replaces its clock's in OpenSTA, so the skew allowance is added back
# in here and the hold figure repeated.
set duplexed_clock_pins [get_pins {*/CLKA */CLKB */GATEA */GATEB}]
set_clock_uncertainty -setup [expr {$ab_setup_uncertainty + $hardened_setup}] $duplexed_clock_pins
set_clock_uncertainty -hold $ab_hold_uncertainty $duplexed_clock_pins

# ports
set_input_delay $io_delay -clock clk [get_ports {din_a[*] din_b[*]}]
set_input_delay $io_delay -clock cfg [get_ports {cfg[*]}]
set_output_delay $io_delay -clock clk [all_outputs]
