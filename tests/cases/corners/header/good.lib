/* library header of our own, in the layout of the kit's pad Liberty files */
library ("padx_ss_ss_100C_1v60_1v65") {
	define(three_state_pullup_res,library,string);
	define(three_state_pulldn_res,library,string);
	define(zstate_leak_threshold_pct,library,string);
	technology("cmos");
	delay_model : "table_lookup";
	bus_naming_style : "%s[%d]";
	voltage_unit : "1V";
	current_unit : "1mA";
	leakage_power_unit : "1nW";
	pulling_resistance_unit : "1kohm";
	time_unit : "1ns";
	capacitive_load_unit(1.000000, \
	  "pf");
	input_threshold_pct_rise : 50.000000;
	input_threshold_pct_fall : 50.000000;
	output_threshold_pct_rise : 50.000000;
	output_threshold_pct_fall : 50.000000;
	slew_lower_threshold_pct_fall : 20.000000;
	slew_lower_threshold_pct_rise : 20.000000;
	slew_upper_threshold_pct_fall : 80.000000;
	slew_upper_threshold_pct_rise : 80.000000;
	slew_derate_from_library : 1.000000;
	three_state_pullup_res : "1";
	three_state_pulldn_res : "1";
	zstate_leak_threshold_pct : "0.1";
	nom_process : 1.000000;
	nom_temperature : 100.000000;
	nom_voltage : 1.600000;
	voltage_map("VSS",0.000000);
	voltage_map("VCCD",1.600000);
	voltage_map("VCCHIB",1.600000);
	voltage_map("VDDA",1.650000);
	voltage_map("VDDIO",1.650000);
	voltage_map("VDDIO_Q",1.650000);
	voltage_map("VSSA",0.000000);
	voltage_map("VSSD",0.000000);
	voltage_map("VSSIO",0.000000);
	voltage_map("VSSIO_Q",0.000000);
	voltage_map("VSWITCH",1.650000);
	 output_voltage (GENERAL_IO_VDDIO_VOLTAGE) {
		 vol : 0.165;
		 voh : 1.485;
	}
	 operating_conditions ("ss_ss_1p60v_x_1p65v_100C") {
		process : 1.000000;
		temperature : 100.000000;
		voltage : 1.600000;
		tree_type : "balanced_tree";
	}
	lu_table_template ("del_1_7_7") {
		variable_1 : "input_net_transition";
		index_1("1, 2, 3, 4, 5, 6, 7");
	}
	cell ("padx_cell") {
		/* the header reader stops at the cell, so this comment is never closed
		area : 1.0;
