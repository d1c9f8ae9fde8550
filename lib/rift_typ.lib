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
    area : 1850.6880;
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
      capacitance : 0.00373148;
    }
    /* AN is driven from 3.4 V to 3.6 V. */
    pin (AN) {
      direction : input;
      capacitance : 0.00373148;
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
          values ("-0.026069, -0.129756, -0.388963", \
          "-0.0261983, -0.129879, -0.389082", \
          "-0.0262443, -0.129925, -0.389127");
        }
        fall_power (energy_template) {
          index_1 ("0.005, 0.015, 0.04");
          index_2 ("0.002, 0.01, 0.03");
          values ("-0.0260711, -0.129758, -0.388965", \
          "-0.0262004, -0.129881, -0.389084", \
          "-0.0262463, -0.129927, -0.389129");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.005, 0.015, 0.04");
          index_2 ("0.002, 0.01, 0.03");
          values ("0.00611911, 0.00707753, 0.00942328", \
          "0.00692865, 0.00811291, 0.0107764", \
          "0.00725789, 0.00879695, 0.0123279");
        }
        rise_transition (delay_template) {
          index_1 ("0.005, 0.015, 0.04");
          index_2 ("0.002, 0.01, 0.03");
          values ("0.00662614, 0.00806209, 0.0127289", \
          "0.0113659, 0.0122539, 0.0155853", \
          "0.0226563, 0.0232911, 0.0256644");
        }
        cell_fall (delay_template) {
          index_1 ("0.005, 0.015, 0.04");
          index_2 ("0.002, 0.01, 0.03");
          values ("0.0061189, 0.00707738, 0.00942315", \
          "0.00692822, 0.00811261, 0.0107762", \
          "0.00725762, 0.00879669, 0.0123277");
        }
        fall_transition (delay_template) {
          index_1 ("0.005, 0.015, 0.04");
          index_2 ("0.002, 0.01, 0.03");
          values ("0.00313778, 0.00434155, 0.010348", \
          "0.00608951, 0.00704855, 0.0102923", \
          "0.0177727, 0.0184288, 0.0207315");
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
          values ("0.0061189, 0.00707738, 0.00942315", \
          "0.00692822, 0.00811261, 0.0107762", \
          "0.00725762, 0.00879669, 0.0123277");
        }
        rise_transition (delay_template) {
          index_1 ("0.005, 0.015, 0.04");
          index_2 ("0.002, 0.01, 0.03");
          values ("0.00662843, 0.00806526, 0.0127327", \
          "0.0113674, 0.0122559, 0.0155882", \
          "0.0226571, 0.0232924, 0.0256665");
        }
        cell_fall (delay_template) {
          index_1 ("0.005, 0.015, 0.04");
          index_2 ("0.002, 0.01, 0.03");
          values ("0.00611911, 0.00707753, 0.00942328", \
          "0.00692865, 0.00811291, 0.0107764", \
          "0.00725789, 0.00879695, 0.0123279");
        }
        fall_transition (delay_template) {
          index_1 ("0.005, 0.015, 0.04");
          index_2 ("0.002, 0.01, 0.03");
          values ("0.00313947, 0.00434533, 0.0103524", \
          "0.00609119, 0.00705044, 0.0102957", \
          "0.0177737, 0.0184301, 0.0207334");
        }
      }
    }
  }
  cell (rift_bias) {
    area : 653.1840;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 5993.65;
    /* VB sits at 0.9926 V while it delivers 0.06 mA. */
    pin (VB) {
      direction : output;
    }
  }
}
