/* the duplexed latch's setup arcs, with a row of side B's fall table cut short */
library (write_setup) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.6408");
    index_2 ("0.0186, 0.6408");
  }
  cell (wdx_duplat_1) {
    pin (DA) {
      direction : "input";
      timing () {
        related_pin : "GATEA";
        timing_type : hold_falling;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.0186, 0.6408");
          values ( \
"-0.9, -0.9", \
"-0.9, -0.9" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.0186, 0.6408");
          values ( \
"-0.9, -0.9", \
"-0.9, -0.9" \
          );
        }
      }
      timing () {
        related_pin : "GATEA";
        timing_type : setup_falling;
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
        related_pin : "GATEB";
        timing_type : setup_falling;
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
"0.38" \
          );
        }
      }
    }
  }
}
