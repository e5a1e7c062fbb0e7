/* a kit-like file with a pin attribute that has lost its semicolon */
library ("padx_tt_tt_025C_1v80_1v80") {
	cell ("padx_cell") {
		leakage_power (lkgGroup1) {
			when : "EN & HOLD_N";
			value : "1.0";
		}
		pin ("EN") {
			direction : "input"
			related_power_pin : "VIO";
			related_ground_pin : "VSS";
		}
	}
}
