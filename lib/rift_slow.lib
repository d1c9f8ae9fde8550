/* rift_slow: written by char/characterise.py from ngspice runs on the
   netlists of signoff extract; rebuild it with make lib, never edit it.
   Corner slow: mos ss, hbt wcs, res wcs, cap wcs, 125 C, VCC 3.42 V.
   Thresholds are shares of each signal's own swing, not of VCC. A pair's
   delays run from the crossing of its inputs to the crossing of its outputs.
   Each output pair's switching energy, less the CV2 of its loads at VCC,
   stands once, on the first output of the pair, with both outputs equally loaded. */
library (rift_slow) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1uW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 3.42;
  nom_temperature : 125;
  operating_conditions (slow) {
    process : 1;
    voltage : 3.42;
    temperature : 125;
  }
  default_operating_conditions : slow;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : 0.04;
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.015, 0.04");
    index_2 ("0.002, 0.01, 0.03");
  }
  power_lut_template (energy_template) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.015, 0.04");
    index_2 ("0.002, 0.01, 0.03");
  }
  cell (rift_cmlbuf) {
    area : 1763.5968;
    cell_leakage_power : 12327.8;
    leakage_power () {
      when : "!A&AN";
      value : 12327.8;
    }
    leakage_power () {
      when : "A&!AN";
      value : 12327.8;
    }
    /* A is driven from 3.22 V to 3.42 V. */
    pin (A) {
      direction : input;
      complementary_pin : "AN";
      capacitance : 0.0037361;
    }
    /* AN is driven from 3.22 V to 3.42 V. */
    pin (AN) {
      direction : input;
      capacitance : 0.00704158;
    }
    /* Y reads 0 up to 3.24 V and 1 from 3.4 V. */
    pin (Y) {
      direction : output;
      function : "A";
      max_capacitance : 0.03;
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.005, 0.015, 0.04");
          index_2 ("0.002, 0.01, 0.03");
          values ("-0.0224891, -0.116063, -0.349995", \
          "-0.0226807, -0.116253, -0.350183", \
          "-0.0227541, -0.116326, -0.350256");
        }
        fall_power (energy_template) {
          index_1 ("0.005, 0.015, 0.04");
          index_2 ("0.002, 0.01, 0.03");
          values ("-0.024202, -0.117776, -0.351707", \
          "-0.0243948, -0.117967, -0.351898", \
          "-0.0244679, -0.11804, -0.35197");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.005, 0.015, 0.04");
          index_2 ("0.002, 0.01, 0.03");
          values ("0.00969721, 0.010759, 0.013488", \
          "0.0106218, 0.0118074, 0.0146153", \
          "0.0114423, 0.0130012, 0.0166299");
        }
        rise_transition (delay_template) {
          index_1 ("0.005, 0.015, 0.04");
          index_2 ("0.002, 0.01, 0.03");
          values ("0.0107146, 0.0124215, 0.0175873", \
          "0.0157738, 0.0168556, 0.0206346", \
          "0.0294837, 0.0303106, 0.0329193");
        }
        cell_fall (delay_template) {
          index_1 ("0.005, 0.015, 0.04");
          index_2 ("0.002, 0.01, 0.03");
          values ("0.00962671, 0.0107134, 0.0134643", \
          "0.0105394, 0.0117442, 0.0145756", \
          "0.0113902, 0.0129524, 0.016593");
        }
        fall_transition (delay_template) {
          index_1 ("0.005, 0.015, 0.04");
          index_2 ("0.002, 0.01, 0.03");
          values ("0.00591832, 0.00804046, 0.0146034", \
          "0.00866065, 0.009831, 0.0145935", \
          "0.0228267, 0.0236033, 0.0260723");
        }
      }
    }
    /* YN reads 0 up to 3.24 V and 1 from 3.4 V. */
    pin (YN) {
      direction : output;
      function : "AN";
      max_capacitance : 0.03;
      timing () {
        related_pin : "AN";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.005, 0.015, 0.04");
          index_2 ("0.002, 0.01, 0.03");
          values ("0.00962671, 0.0107134, 0.0134643", \
          "0.0105394, 0.0117442, 0.0145756", \
          "0.0113902, 0.0129524, 0.016593");
        }
        rise_transition (delay_template) {
          index_1 ("0.005, 0.015, 0.04");
          index_2 ("0.002, 0.01, 0.03");
          values ("0.0122621, 0.0139023, 0.0187819", \
          "0.0168634, 0.0179759, 0.0217464", \
          "0.0297305, 0.0305904, 0.033194");
        }
        cell_fall (delay_template) {
          index_1 ("0.005, 0.015, 0.04");
          index_2 ("0.002, 0.01, 0.03");
          values ("0.00969721, 0.010759, 0.013488", \
          "0.0106218, 0.0118074, 0.0146153", \
          "0.0114423, 0.0130012, 0.0166299");
        }
        fall_transition (delay_template) {
          index_1 ("0.005, 0.015, 0.04");
          index_2 ("0.002, 0.01, 0.03");
          values ("0.00663907, 0.00898824, 0.0154713", \
          "0.00925377, 0.0105163, 0.0154739", \
          "0.0229399, 0.023776, 0.0263081");
        }
      }
    }
  }
}
