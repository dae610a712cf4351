# Clock and enable pins

# Each A port sits next to its B port in the middle of the south edge, so that the two
# trees of a pair start from the same place and see the same floor plan.
set die_centre [expr {([lindex $::env(DIE_AREA) 2] + [lindex $::env(DIE_AREA) 0]) / 2}]
set pin_pitch 0.96
set column 0
foreach pin {en_a clk_a clk_b en_b} {
  set x [expr {$die_centre + ($column - 1.5) * $pin_pitch}]
  place_pin -pin_name $pin -layer Metal2 -location [list $x 0] -pin_size {0.2 0.8} \
    -force_to_die_boundary
  incr column
}
