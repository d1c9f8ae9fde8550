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
    area : 1850.6880;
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
      capacitance : 0.00403063;
    }
    /* AN is driven from 3.22 V to 3.42 V. */
    pin (AN) {
      direction : input;
      capacitance : 0.00403063;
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
          values ("-0.0233289, -0.116904, -0.350837", \
          "-0.0235293, -0.117102, -0.351033", \
          "-0.023605, -0.117177, -0.351107");
        }
        fall_power (energy_template) {
          index_1 ("0.005, 0.015, 0.04");
          index_2 ("0.002, 0.01, 0.03");
          values ("-0.0233308, -0.116906, -0.350839", \
          "-0.0235312, -0.117104, -0.351035", \
          "-0.0236069, -0.117179, -0.351109");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.005, 0.015, 0.04");
          index_2 ("0.002, 0.01, 0.03");
          values ("0.00813763, 0.00931722, 0.0120665", \
          "0.00893354, 0.0102718, 0.0132504", \
          "0.00929121, 0.0109441, 0.0148031");
        }
        rise_transition (delay_template) {
          index_1 ("0.005, 0.015, 0.04");
          index_2 ("0.002, 0.01, 0.03");
          values ("0.00812627, 0.00968386, 0.0146839", \
          "0.0139792, 0.0148183, 0.0182322", \
          "0.0285256, 0.0291164, 0.0313276");
        }
        cell_fall (delay_template) {
          index_1 ("0.005, 0.015, 0.04");
          index_2 ("0.002, 0.01, 0.03");
          values ("0.00813738, 0.00931707, 0.0120664", \
          "0.0089331, 0.0102715, 0.0132503", \
          "0.00929092, 0.0109438, 0.0148029");
        }
        fall_transition (delay_template) {
          index_1 ("0.005, 0.015, 0.04");
          index_2 ("0.002, 0.01, 0.03");
          values ("0.00470671, 0.00596691, 0.0117564", \
          "0.00795855, 0.00880001, 0.0123006", \
          "0.0221851, 0.0227917, 0.0249961");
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
          values ("0.00813738, 0.00931707, 0.0120664", \
          "0.0089331, 0.0102715, 0.0132503", \
          "0.00929092, 0.0109438, 0.0148029");
        }
        rise_transition (delay_template) {
          index_1 ("0.005, 0.015, 0.04");
          index_2 ("0.002, 0.01, 0.03");
          values ("0.00812872, 0.00968715, 0.0146881", \
          "0.0139806, 0.0148203, 0.0182353", \
          "0.0285265, 0.0291177, 0.0313296");
        }
        cell_fall (delay_template) {
          index_1 ("0.005, 0.015, 0.04");
          index_2 ("0.002, 0.01, 0.03");
          values ("0.00813763, 0.00931722, 0.0120665", \
          "0.00893354, 0.0102718, 0.0132504", \
          "0.00929121, 0.0109441, 0.0148031");
        }
        fall_transition (delay_template) {
          index_1 ("0.005, 0.015, 0.04");
          index_2 ("0.002, 0.01, 0.03");
          values ("0.00470834, 0.00597004, 0.0117614", \
          "0.00795997, 0.00880186, 0.0123043", \
          "0.022186, 0.022793, 0.024998");
        }
      }
    }
  }
  cell (rift_bias) {
    area : 653.1840;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 4788.32;
    /* VB sits at 0.9119 V while it delivers 0.06 mA. */
    pin (VB) {
      direction : output;
    }
  }
}
