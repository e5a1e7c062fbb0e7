/* A kit-style pad library for tests/kitref.test, with made-up numbers, whose
   PAD pin has no timing group related to OUT. The internal_power group is
   related to OUT and must not count. */
library ("kitref_noarc_ss_100C_1v60_1v65") {
	delay_model : "table_lookup";
	time_unit : "1ns";
	capacitive_load_unit(1.000000, \
	  "pf");
	lu_table_template ("del_1_2_2") {
		variable_1 : "input_net_transition";
		index_1("1, 2");
		variable_2 : "total_output_net_capacitance";
		index_2("1, 2");
	}
	power_lut_template ("power_outputs_1") {
		variable_1 : "input_transition_time";
		index_1("1, 2");
		variable_2 : "total_output_net_capacitance";
		index_2("1, 2");
	}
	cell ("sky130_fd_io__top_gpiov2") {
		pad_cell : true;
		pin (OUT) {
			direction : "input";
			capacitance : 0.004500;
		}
		pin (PAD) {
			direction : "inout";
			function : "(OUT)";
			three_state : "OE_N";
			capacitance : 1.2;
			internal_power () {
				related_pin : "OUT";
				when : "(  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW )";
				rise_power ("power_outputs_1") {
					index_1("0.02, 1.5");
					index_2("1.21, 501.2");
					values("6.5000000, 6.4000000", \
					  "6.3000000, 6.2000000");
				}
			}
			timing () {
				related_pin : "OE_N";
				timing_type : "three_state_disable";
				timing_sense : "positive_unate";
				when : "(  DM[2] & DM[1] & !DM[0] & !SLOW )";
				cell_rise ("del_1_2_2") {
					index_1("0.02, 1.5");
					index_2("1.21, 501.2");
					values("7.6000000, 7.7000000", \
					  "8.1000000, 8.2000000");
				}
			}
		}
	}
}
