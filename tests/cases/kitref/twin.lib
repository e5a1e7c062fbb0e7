/* Twin comparison cases for tests/kitref.test, with made-up numbers. Every
   figure of the two tables differs from every other. */
library ("kitref_twin_ss_n40C_1v60_1v65") {
	delay_model : "table_lookup";
	time_unit : "1ns";
	capacitive_load_unit(1.000000, \
	  "pf");
	lu_table_template ("del_1_2_3") {
		variable_1 : "input_net_transition";
		index_1("1, 2");
		variable_2 : "total_output_net_capacitance";
		index_2("1, 2, 3");
	}
	cell ("sky130_fd_io__top_gpiov2") {
		pad_cell : true;
		pin (PAD) {
			direction : "inout";
			capacitance : 1.2;
			timing () {
				related_pin : "OUT";
				timing_type : "combinational";
				timing_sense : "positive_unate";
				when : "(  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW )";
				cell_rise ("del_1_2_3") {
					index_1("0.25, 1.5");
					index_2("1.21, 3.2, 11.2");
					values("2.1127, 2.6100, 4.6500", \
					  "2.6140, 3.1600, 5.4000");
				}
				cell_fall ("del_1_2_3") {
					index_1("0.25, 1.5");
					index_2("1.21, 3.2, 11.2");
					values("2.5901, 3.1800, 5.6000", \
					  "2.9657, 3.5800, 6.1000");
				}
			}
		}
	}
}
