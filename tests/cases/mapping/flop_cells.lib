/* Hand-written library for the mapping tests: an inverter, a buffer, a two-input NAND and a plain
   D flip-flop, each with scalar timing. No number here is characterised. */
library (mapping_case) {
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, pf);
    nom_process : 1;
    nom_voltage : 1.8;
    nom_temperature : 25;
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    default_max_transition : 1.5;

    cell (case_inv_1) {
        area : 3.75;
        pin (A) {
            direction : input;
            capacitance : 0.0023;
        }
        pin (Y) {
            direction : output;
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                cell_rise (scalar) { values ("0.030"); }
                cell_fall (scalar) { values ("0.025"); }
                rise_transition (scalar) { values ("0.040"); }
                fall_transition (scalar) { values ("0.030"); }
            }
        }
    }

    cell (case_buf_1) {
        area : 3.75;
        pin (A) {
            direction : input;
            capacitance : 0.0018;
        }
        pin (X) {
            direction : output;
            function : "A";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                cell_rise (scalar) { values ("0.070"); }
                cell_fall (scalar) { values ("0.080"); }
                rise_transition (scalar) { values ("0.030"); }
                fall_transition (scalar) { values ("0.025"); }
            }
        }
    }

    cell (case_nand2_1) {
        area : 3.75;
        pin (A) {
            direction : input;
            capacitance : 0.0024;
        }
        pin (B) {
            direction : input;
            capacitance : 0.0023;
        }
        pin (Y) {
            direction : output;
            function : "!(A&B)";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                cell_rise (scalar) { values ("0.035"); }
                cell_fall (scalar) { values ("0.032"); }
                rise_transition (scalar) { values ("0.045"); }
                fall_transition (scalar) { values ("0.035"); }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                cell_rise (scalar) { values ("0.038"); }
                cell_fall (scalar) { values ("0.036"); }
                rise_transition (scalar) { values ("0.046"); }
                fall_transition (scalar) { values ("0.036"); }
            }
        }
    }

    cell (case_dff_1) {
        area : 20.0;
        ff (IQ, IQ_N) {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin (CLK) {
            direction : input;
            clock : true;
            capacitance : 0.0018;
        }
        pin (D) {
            direction : input;
            capacitance : 0.0017;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint (scalar) { values ("0.10"); }
                fall_constraint (scalar) { values ("0.15"); }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint (scalar) { values ("-0.04"); }
                fall_constraint (scalar) { values ("-0.06"); }
            }
        }
        pin (Q) {
            direction : output;
            function : "IQ";
            timing () {
                related_pin : "CLK";
                timing_type : rising_edge;
                timing_sense : non_unate;
                cell_rise (scalar) { values ("0.30"); }
                cell_fall (scalar) { values ("0.32"); }
                rise_transition (scalar) { values ("0.030"); }
                fall_transition (scalar) { values ("0.025"); }
            }
        }
    }
}
