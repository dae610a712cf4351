/* the duplexed flip-flop's setup arcs, side B the slower; A's rise and B's fall constraints are the larger */
library (write_setup_dff) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.6408");
    index_2 ("0.0186, 0.6408");
  }
  cell (wdx_dupdff_1) {
    pin (DA) {
      direction : "input";
      timing () {
        related_pin : "CLKA";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.0186, 0.6408");
          values ( \
"-0.1, -0.1", \
"-0.1, -0.1" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.0186, 0.6408");
          values ( \
"-0.1, -0.1", \
"-0.1, -0.1" \
          );
        }
      }
      timing () {
        related_pin : "CLKA";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.0186, 0.6408");
          values ( \
"0.15, 0.25", \
"0.35, 0.45" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.0186, 0.6408");
          values ( \
"0.12, 0.22", \
"0.32, 0.42" \
          );
        }
      }
    }
    pin (DB) {
      direction : "input";
      timing () {
        related_pin : "CLKB";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.0186, 0.6408");
          values ( \
"-0.1, -0.1", \
"-0.1, -0.1" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.0186, 0.6408");
          values ( \
"-0.1, -0.1", \
"-0.1, -0.1" \
          );
        }
      }
      timing () {
        related_pin : "CLKB";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.0186, 0.6408");
          values ( \
"0.16, 0.26", \
"0.36, 0.46" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.0186, 0.6408");
          values ( \
"0.18, 0.28", \
"0.38, 0.48" \
          );
        }
      }
    }
  }
}
