/* rift_typ: written by char/characterise.py from ngspice runs on the
   netlists of signoff extract; rebuild it with make lib, never edit it.
   Corner typ: mos tt, hbt typ, res typ, cap typ, 25 C, VCC 3.6 V.
   Thresholds are shares of each signal's own swing, not of VCC. A pair's
   delays run from the crossing of its inputs to the crossing of its outputs.
   Each output pair's switching energy, less the CV2 of its loads at VCC,
   stands once, on the first output of the pair, with both outputs equally loaded. */
library (rift_typ) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1uW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 3.6;
  nom_temperature : 25;
  operating_conditions (typ) {
    process : 1;
    voltage : 3.6;
    temperature : 25;
  }
  default_operating_conditions : typ;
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
    cell_leakage_power : 14640;
    leakage_power () {
      when : "!A&AN";
      value : 14640;
    }
    leakage_power () {
      when : "A&!AN";
      value : 14640;
    }
    /* A is driven from 3.4 V to 3.6 V. */
    pin (A) {
      direction : input;
      complementary_pin : "AN";
      capacitance : 0.00342871;
    }
    /* AN is driven from 3.4 V to 3.6 V. */
    pin (AN) {
      direction : input;
      capacitance : 0.00664006;
    }
    /* Y reads 0 up to 3.42 V and 1 from 3.58 V. */
    pin (Y) {
      direction : output;
      function : "A";
      max_capacitance : 0.03;
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.005, 0.015, 0.04");
          index_2 ("0.002, 0.01, 0.03");
          values ("-0.025258, -0.128943, -0.38815", \
          "-0.0253806, -0.129062, -0.388265", \
          "-0.0254249, -0.129106, -0.388308");
        }
        fall_power (energy_template) {
          index_1 ("0.005, 0.015, 0.04");
          index_2 ("0.002, 0.01, 0.03");
          values ("-0.0269184, -0.130604, -0.389811", \
          "-0.0270425, -0.130724, -0.389927", \
          "-0.0270867, -0.130768, -0.38997");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.005, 0.015, 0.04");
          index_2 ("0.002, 0.01, 0.03");
          values ("0.00736961, 0.00825728, 0.010719", \
          "0.00846463, 0.00951488, 0.0120042", \
          "0.0092879, 0.0107199, 0.0140067");
        }
        rise_transition (delay_template) {
          index_1 ("0.005, 0.015, 0.04");
          index_2 ("0.002, 0.01, 0.03");
          values ("0.00895715, 0.0105298, 0.0154341", \
          "0.0132168, 0.0142919, 0.0178734", \
          "0.0236125, 0.0244901, 0.0272533");
        }
        cell_fall (delay_template) {
          index_1 ("0.005, 0.015, 0.04");
          index_2 ("0.002, 0.01, 0.03");
          values ("0.00730205, 0.00821135, 0.0106959", \
          "0.00838687, 0.00945706, 0.0119686", \
          "0.00923943, 0.0106745, 0.0139733");
        }
        fall_transition (delay_template) {
          index_1 ("0.005, 0.015, 0.04");
          index_2 ("0.002, 0.01, 0.03");
          values ("0.00424987, 0.00680427, 0.0128678", \
          "0.00697991, 0.00809947, 0.0124774", \
          "0.0184906, 0.0193068, 0.0218596");
        }
      }
    }
    /* YN reads 0 up to 3.42 V and 1 from 3.58 V. */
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
          values ("0.00730205, 0.00821135, 0.0106959", \
          "0.00838687, 0.00945706, 0.0119686", \
          "0.00923943, 0.0106745, 0.0139733");
        }
        rise_transition (delay_template) {
          index_1 ("0.005, 0.015, 0.04");
          index_2 ("0.002, 0.01, 0.03");
          values ("0.0102283, 0.0118236, 0.016587", \
          "0.0140362, 0.0151428, 0.0187308", \
          "0.0238381, 0.024763, 0.0275346");
        }
        cell_fall (delay_template) {
          index_1 ("0.005, 0.015, 0.04");
          index_2 ("0.002, 0.01, 0.03");
          values ("0.00736961, 0.00825728, 0.010719", \
          "0.00846463, 0.00951488, 0.0120042", \
          "0.0092879, 0.0107199, 0.0140067");
        }
        fall_transition (delay_template) {
          index_1 ("0.005, 0.015, 0.04");
          index_2 ("0.002, 0.01, 0.03");
          values ("0.00503352, 0.00776486, 0.0136132", \
          "0.00721604, 0.0085034, 0.0131384", \
          "0.018588, 0.0194697, 0.0220887");
        }
      }
    }
  }
}
