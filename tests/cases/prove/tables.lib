library ("nokit_proof") {
  time_unit : "1ns";
  capacitive_load_unit (1.0, pf);
  lu_table_template ("knoll_delay_2x3") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1.0, 2.0");
    index_2 ("1.0, 2.0, 3.0");
  }
  cell ("sky130_fd_sc_hd__nokit_proof") {
    pin ("A") {
      direction : input;
      rise_capacitance : 0.0012;
      fall_capacitance : 0.0011;
    }
    pin ("B") {
      direction : input;
      rise_capacitance : 0.0021;
    }
    pin ("X") {
      direction : output;
      timing () {
        related_pin : "A";
        when : "!B";
        cell_rise ("knoll_delay_2x3") {
          index_1 ("0.1, 0.4");
          index_2 ("0.002, 0.01, 0.05");
          values ("1.00, 1.01, 1.02", "1.03, 1.04, 1.05");
        }
        cell_fall ("knoll_delay_2x3") {
          index_1 ("0.1, 0.4");
          index_2 ("0.002, 0.01, 0.05");
          values ("2.00, 2.01, 2.02", "2.03, 2.04, 2.05");
        }
        rise_transition ("knoll_delay_2x3") {
          index_1 ("0.1, 0.4");
          index_2 ("0.002, 0.01, 0.05");
          values ("3.00, 3.01, 3.02", "3.03, 3.04, 3.05");
        }
        fall_transition ("knoll_delay_2x3") {
          index_1 ("0.1, 0.4");
          index_2 ("0.002, 0.01, 0.05");
          values ("4.00, 4.01, 4.02", "4.03, 4.04, 4.05");
        }
      }
      timing () {
        related_pin : "A";
        when : "B";
        cell_rise ("knoll_delay_2x3") {
          index_1 ("0.1, 0.4");
          index_2 ("0.002, 0.01, 0.05");
          values ("12.00, 12.01, 12.02", "12.03, 12.04, 12.05");
        }
        cell_fall ("knoll_delay_2x3") {
          index_1 ("0.1, 0.4");
          index_2 ("0.002, 0.01, 0.05");
          values ("13.00, 13.01, 13.02", "13.03, 13.04, 13.05");
        }
        rise_transition ("knoll_delay_2x3") {
          index_1 ("0.1, 0.4");
          index_2 ("0.002, 0.01, 0.05");
          values ("14.00, 14.01, 14.02", "14.03, 14.04, 14.05");
        }
        fall_transition ("knoll_delay_2x3") {
          index_1 ("0.1, 0.4");
          index_2 ("0.002, 0.01, 0.05");
          values ("15.00, 15.01, 15.02", "15.03, 15.04, 15.05");
        }
      }
      timing () {
        related_pin : "B";
        cell_rise ("knoll_delay_2x3") {
          index_1 ("0.1, 0.4");
          index_2 ("0.002, 0.01, 0.05");
          values ("23.00, 23.01, 23.02", "23.03, 23.04, 23.05");
        }
        cell_fall ("knoll_delay_2x3") {
          index_1 ("0.1, 0.4");
          index_2 ("0.002, 0.01, 0.05");
          values ("24.00, 24.01, 24.02", "24.03, 24.04, 24.05");
        }
        rise_transition ("knoll_delay_2x3") {
          index_1 ("0.1, 0.4");
          index_2 ("0.002, 0.01, 0.05");
          values ("25.00, 25.01, 25.02", "25.03, 25.04, 25.05");
        }
        fall_transition ("knoll_delay_2x3") {
          index_1 ("0.1, 0.4");
          index_2 ("0.002, 0.01, 0.05");
          values ("26.00, 26.01, 26.02", "26.03, 26.04, 26.05");
        }
      }
    }
  }
}
