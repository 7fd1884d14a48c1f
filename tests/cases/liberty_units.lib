/* Times in ps and capacitances in fF, load as the first table axis,
   slew thresholds at 30 and 70% and a slew derate of 0.5. */
library ("pad_units") {
	technology ("cmos");
	delay_model : "table_lookup";
	time_unit : "1ps";
	capacitive_load_unit (1.000000, \
	  "ff");
	input_threshold_pct_rise : 50.0;
	input_threshold_pct_fall : 50.0;
	output_threshold_pct_rise : 50.0;
	output_threshold_pct_fall : 50.0;
	slew_lower_threshold_pct_rise : 30.0;
	slew_lower_threshold_pct_fall : 30.0;
	slew_upper_threshold_pct_rise : 70.0;
	slew_upper_threshold_pct_fall : 70.0;
	slew_derate_from_library : 0.5;
	lu_table_template ("delay_3_4") {
		variable_1 : "total_output_net_capacitance";
		index_1 ("1, 2, 3");
		variable_2 : "input_net_transition";
		index_2 ("1, 2, 3, 4");
	}
	cell ("sky130_fd_io__top_gpiov2") {
		pin (OUT) {
			direction : "input";
			capacitance : 0.0368;
		}
		pin (PAD) {
			direction : "inout";
			capacitance : 1200;
			internal_power () {
				related_pin : "OUT";
				when : "(  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW )";
			}
			timing () {
				related_pin : "OUT";
				timing_type : "combinational";
				when : "(  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW )";
				cell_rise ("delay_3_4") {
					index_1 ("1200, 2200, 11200, 101200");
					index_2 ("10, 500, 1500");
					values ("1026.0, 1126.0, 1226.0", \
					  "1078.0, 1185.0, 1292.0", \
					  "1156.0, 1270.0, 1384.0", \
					  "1260.0, 1381.0, 1502.0");
				}
				rise_transition ("delay_3_4") {
					index_1 ("1200, 2200, 11200, 101200");
					index_2 ("10, 500, 1500");
					values ("2026.0, 2126.0, 2226.0", \
					  "2078.0, 2185.0, 2292.0", \
					  "2156.0, 2270.0, 2384.0", \
					  "2260.0, 2381.0, 2502.0");
				}
				cell_fall ("delay_3_4") {
					index_1 ("1200, 2200, 11200, 101200");
					index_2 ("10, 500, 1500");
					values ("3026.0, 3126.0, 3226.0", \
					  "3078.0, 3185.0, 3292.0", \
					  "3156.0, 3270.0, 3384.0", \
					  "3260.0, 3381.0, 3502.0");
				}
				fall_transition ("delay_3_4") {
					index_1 ("1200, 2200, 11200, 101200");
					index_2 ("10, 500, 1500");
					values ("4026.0, 4126.0, 4226.0", \
					  "4078.0, 4185.0, 4292.0", \
					  "4156.0, 4270.0, 4384.0", \
					  "4260.0, 4381.0, 4502.0");
				}
			}
		}
	}
}
