/* A test input for altrow.characterise.sidebyside: one inverter, 2 by 2 tables whose values are
   easy to interpolate at the middle point (0.2 ns, 0.008 pF). */
library ("sidebyside_inv") {
  time_unit : "1ns";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  lu_table_template ("delay_template") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.2, 1.5");
    index_2 ("0.0005, 0.008, 0.1");
  }
  cell ("altr_t_inv") {
    area : 3.7536;
    cell_leakage_power : 0.25;
    pin ("A") {
      direction : input;
      capacitance : 0.0021;
    }
    pin ("Y") {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise ("delay_template") {
          index_1 ("0.1, 0.3");
          index_2 ("0.004, 0.012");
          values ("0.10, 0.20", "0.30, 0.40");
        }
        rise_transition ("delay_template") {
          index_1 ("0.1, 0.3");
          index_2 ("0.004, 0.012");
          values ("0.05, 0.07", "0.09, 0.11");
        }
        cell_fall ("delay_template") {
          index_1 ("0.1, 0.3");
          index_2 ("0.004, 0.012");
          values ("0.06, 0.08", "0.10, 0.12");
        }
        fall_transition ("delay_template") {
          index_1 ("0.1, 0.3");
          index_2 ("0.004, 0.012");
          values ("0.02, 0.04", "0.06, 0.08");
        }
      }
    }
  }
}
