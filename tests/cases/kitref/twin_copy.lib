/* The twin of twin.lib for tests/kitref.test: an internal_power group, a
   when spaced otherwise and every number of the tables written otherwise. */
library ("kitref_twin_ss_n40C_1v60_1v65_nointpwr") {
	delay_model : "table_lookup";
	time_unit : "1ns";
	capacitive_load_unit(1, "pf");
	lu_table_template ("del_1_2_3") {
		variable_1 : "input_net_transition";
		index_1("1, 2");
		variable_2 : "total_output_net_capacitance";
		index_2("1, 2, 3");
	}
	power_lut_template ("power_outputs_1") {
		variable_1 : "input_transition_time";
		index_1("1, 2");
		variable_2 : "total_output_net_capacitance";
		index_2("1, 2");
	}
	cell ("sky130_fd_io__top_gpiov2") {
		pad_cell : true;
		pin (PAD) {
			direction : "inout";
			capacitance : 1.2;
			internal_power () {
				related_pin : "OUT";
				when : "(  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW )";
				rise_power ("power_outputs_1") {
					index_1("0.25, 1.5");
					index_2("1.21, 11.2");
					values("6.5000000, 6.4000000", \
					  "6.3000000, 6.2000000");
				}
			}
			timing () {
				related_pin : "OUT";
				timing_type : "combinational";
				timing_sense : "positive_unate";
				when : "( !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW )";
				cell_rise ("del_1_2_3") {
					index_1("0.250, 1.5e0");
					index_2("1.2100, 0.32e1, 11.20");
					values("2.11270, 2.61, 4.65", \
					  "2.614, 3.16, 5.4");
				}
				cell_fall ("del_1_2_3") {
					index_1(".25, 1.50");
					index_2("1.21, 3.2000000, 112e-1");
					values("2.5901000, 3.18, 5.600", \
					  "2.9657, 3.5800, 6.1000");
				}
			}
		}
	}
}
