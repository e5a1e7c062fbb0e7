/* padx with its A to Y arc given twice, under M and under !M */
library ("kopje_small") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, "pf");
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;
    lu_table_template ("delay_2x2") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.1, 0.4");
        index_2 ("1, 3");
    }
    cell ("padx") {
        area : 100;
        pin ("M") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : "inout";
            capacitance : 0.5;
            function : "A";
            timing () {
                related_pin : "A";
                timing_type : "combinational";
                timing_sense : "positive_unate";
                when : "M";
                cell_rise ("delay_2x2") {
                    values ("0.2, 0.5", "0.3, 0.7");
                }
                rise_transition ("delay_2x2") {
                    values ("0.1, 0.3", "0.2, 0.4");
                }
                cell_fall ("delay_2x2") {
                    values ("0.25, 0.45", "0.35, 0.85");
                }
                fall_transition ("delay_2x2") {
                    values ("0.12, 0.28", "0.22, 0.46");
                }
            }
            timing () {
                related_pin : "A";
                timing_type : "combinational";
                timing_sense : "positive_unate";
                when : "!M";
                cell_rise ("delay_2x2") {
                    values ("1.2, 1.5", "0.3, 0.7");
                }
                rise_transition ("delay_2x2") {
                    values ("0.1, 0.3", "0.2, 0.4");
                }
                cell_fall ("delay_2x2") {
                    values ("0.25, 0.45", "0.35, 0.85");
                }
                fall_transition ("delay_2x2") {
                    values ("0.12, 0.28", "0.22, 0.46");
                }
            }
        }
    }
}
