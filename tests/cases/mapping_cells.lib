/* Written by the bidex project for its mapping tests only. The functions are those of the kit cells; the areas, capacitances and tables are made up, kept only consistent (delay and transition grow with input slew and load), and model no cell. It holds sg13g2_buf_1 besides the three cells of the test because the ABC inside Yosys crashes on a library without a buffer, and a flip-flop with the kit's ff group for the counter. */
library (bidex_mapping_test) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.5");
    index_2 ("0.001, 0.1");
  }
  cell (sg13g2_inv_1) {
    area : 5;
    pin (A) {
      direction : input;
      capacitance : 0.004;
    }
    pin (Y) {
      direction : output;
      function : "!(A)";
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          values ("0.022, 0.418", "0.094, 0.49");
        }
        cell_fall (delay_2x2) {
          values ("0.021, 0.318", "0.093, 0.39");
        }
        rise_transition (delay_2x2) {
          values ("0.02, 0.812", "0.068, 0.86");
        }
        fall_transition (delay_2x2) {
          values ("0.018, 0.612", "0.066, 0.66");
        }
      }
    }
  }
  cell (sg13g2_buf_1) {
    area : 6;
    pin (A) {
      direction : input;
      capacitance : 0.003;
    }
    pin (X) {
      direction : output;
      function : "A";
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) {
          values ("0.046, 0.343", "0.118, 0.415");
        }
        cell_fall (delay_2x2) {
          values ("0.046, 0.343", "0.118, 0.415");
        }
        rise_transition (delay_2x2) {
          values ("0.018, 0.612", "0.066, 0.66");
        }
        fall_transition (delay_2x2) {
          values ("0.018, 0.612", "0.066, 0.66");
        }
      }
    }
  }
  cell (sg13g2_nand2_1) {
    area : 7;
    pin (A) {
      direction : input;
      capacitance : 0.004;
    }
    pin (B) {
      direction : input;
      capacitance : 0.004;
    }
    pin (Y) {
      direction : output;
      function : "!(A*B)";
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          values ("0.027, 0.423", "0.099, 0.495");
        }
        cell_fall (delay_2x2) {
          values ("0.028, 0.523", "0.1, 0.595");
        }
        rise_transition (delay_2x2) {
          values ("0.02, 0.812", "0.068, 0.86");
        }
        fall_transition (delay_2x2) {
          values ("0.022, 1.012", "0.07, 1.06");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          values ("0.027, 0.423", "0.099, 0.495");
        }
        cell_fall (delay_2x2) {
          values ("0.028, 0.523", "0.1, 0.595");
        }
        rise_transition (delay_2x2) {
          values ("0.02, 0.812", "0.068, 0.86");
        }
        fall_transition (delay_2x2) {
          values ("0.022, 1.012", "0.07, 1.06");
        }
      }
    }
  }
  cell (sg13g2_xnor2_1) {
    area : 16;
    pin (A) {
      direction : input;
      capacitance : 0.007;
    }
    pin (B) {
      direction : input;
      capacitance : 0.007;
    }
    pin (Y) {
      direction : output;
      function : "!(A^B)";
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        cell_rise (delay_2x2) {
          values ("0.048, 0.543", "0.12, 0.615");
        }
        cell_fall (delay_2x2) {
          values ("0.048, 0.543", "0.12, 0.615");
        }
        rise_transition (delay_2x2) {
          values ("0.022, 1.012", "0.07, 1.06");
        }
        fall_transition (delay_2x2) {
          values ("0.022, 1.012", "0.07, 1.06");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        cell_rise (delay_2x2) {
          values ("0.048, 0.543", "0.12, 0.615");
        }
        cell_fall (delay_2x2) {
          values ("0.048, 0.543", "0.12, 0.615");
        }
        rise_transition (delay_2x2) {
          values ("0.022, 1.012", "0.07, 1.06");
        }
        fall_transition (delay_2x2) {
          values ("0.022, 1.012", "0.07, 1.06");
        }
      }
    }
  }
  cell (sg13g2_dfrbp_1) {
    area : 52;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.003;
    }
    pin (D) {
      direction : input;
      capacitance : 0.0015;
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.005;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.1;
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      max_capacitance : 0.1;
    }
  }
}
