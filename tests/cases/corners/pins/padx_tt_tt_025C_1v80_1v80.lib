/* pin facts of a made-up pad, laid out as the kit's gpiov2 files are */
library ("padx_tt_tt_025C_1v80_1v80") {
	define(three_state_pullup_res,library,string);
	technology("cmos");
	delay_model : "table_lookup";
	bus_naming_style : "%s[%d]";
	time_unit : "1ns";
	voltage_map("VDD",1.800000);
	voltage_map("VIO",1.800000);
	voltage_map("VSS",0.000000);
	type (padx_dm_bus) {
		base_type : array;
		data_type : bit;
		bit_width : 2;
		bit_from : 1;
		bit_to : 0;
	}
	cell ("padx_cell") {
		area : 100.000000;
		cell_leakage_power : 2.0;
		leakage_power () {
			value : "2.0";
		}
		leakage_power (lkgGroup1) {
			when : "EN & HOLD_N & SLEEP & MODE & TEST & !LOCK & A";
			value : "1.0";
		}
		leakage_power (lkgGroup2) {
			when : "EN & !HOLD_N & SLEEP & MODE & TEST & !LOCK & !A";
			value : "2.0";
		}
		leakage_power (lkgGroup3) {
			when : "EN & !HOLD_N & SLEEP & !MODE & TEST & !LOCK";
			value : "3.0";
		}
		leakage_power (lkgGroup4) {
			when : "!EN & !HOLD_N & SLEEP & !MODE & TEST & !LOCK";
			value : "4.0";
		}
		pg_pin (VDD) {
			voltage_name : "VDD";
			pg_type : "primary_power";
		}
		pg_pin ("VIO") {
			voltage_name : "VIO";
			pg_type : "primary_power";
		}
		pg_pin (VSS) {
			voltage_name : "VSS";
			pg_type : "primary_ground";
		}
		bus(DM) {
			bus_type : padx_dm_bus;
			direction : input;
			related_power_pin : VDD;
			related_ground_pin : VSS;
			pin ("DM[1]") {
				direction : "input";
				capacitance : 0.006;
			}
			pin ("DM[0]") {
				direction : "input";
				related_power_pin : "VDD";
				related_ground_pin : "VSS";
				capacitance : 0.006;
			}
		}
		pin ("EN") {
			direction : "input";
			related_power_pin : "VIO";
			related_ground_pin : "VSS";
		}
		pin ("HOLD_N") {
			direction : "input";
			related_power_pin : "VIO";
			related_ground_pin : "VSS";
		}
		pin (SLEEP) {
			direction : "input";
			related_power_pin : "VDD";
			related_ground_pin : "VSS";
		}
		pin (MODE) {
			direction : "input";
			related_power_pin : "VDD";
			related_ground_pin : "VSS";
		}
		pin (TEST) {
			direction : "input";
			related_power_pin : "VIO";
			related_ground_pin : "VSS";
		}
		pin (LOCK) {
			direction : "input";
			related_power_pin : "VDD";
			related_ground_pin : "VSS";
		}
		pin (A) {
			direction : "input";
			related_power_pin : "VDD";
			related_ground_pin : "VSS";
			capacitance : 0.004;
		}
		pin (Y) {
			direction : "output";
			related_power_pin : "VIO";
			related_ground_pin : "VSS";
			timing () {
				related_pin : "PAD";
				timing_type : combinational;
				when : "!EN";
			}
		}
		pin (PAD) {
			direction : "inout";
			related_power_pin : "VIO";
			related_ground_pin : "VSSIO";
		}
		pin (NC) {
			direction : "inout";
		}
	}
}
