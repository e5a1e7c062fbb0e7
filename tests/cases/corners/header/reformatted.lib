/* the header of good.lib, laid out differently */
library("padx_ss_ss_100C_1v60_1v65"){define(three_state_pullup_res,library,string);
define(three_state_pulldn_res,library,string);define(zstate_leak_threshold_pct,library,string);
technology ( "cmos" ) ; delay_model:"table_lookup";bus_naming_style:"%s[%d]";
voltage_unit:"1V";current_unit:"1mA";leakage_power_unit:"1nW";pulling_resistance_unit:"1kohm";
time_unit
  : "1ns" ;
capacitive_load_unit ( 1 , pf ) ;
input_threshold_pct_rise:50;input_threshold_pct_fall:50;// thresholds in percent
output_threshold_pct_rise : 50.0 ; output_threshold_pct_fall : /* half */ 50.0 ;
slew_lower_threshold_pct_fall:20;slew_lower_threshold_pct_rise:20;
slew_upper_threshold_pct_fall:80;slew_upper_threshold_pct_rise:80;
slew_derate_from_library:1;
three_state_pullup_res:"1";three_state_pulldn_res:"1";zstate_leak_threshold_pct:"0.1";
nom_process:1;nom_temperature:100;nom_voltage:1.6;
voltage_map(VSS,0);voltage_map(VCCD,1.6);voltage_map(VCCHIB,1.6);voltage_map(VDDA,1.65);
voltage_map(VDDIO,1.65);voltage_map(VDDIO_Q,1.65);voltage_map(VSSA,0);voltage_map(VSSD,0);
voltage_map(VSSIO,0);voltage_map(VSSIO_Q,0);voltage_map(VSWITCH,1.65);
operating_conditions(ss_ss_1p60v_x_1p65v_100C){process:1;temperature:100;voltage:1.6;tree_type:"balanced_tree";}
cell(padx_cell){
