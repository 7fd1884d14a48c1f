/* The PAD pin has no capacitance. */
library ("pad_no_capacitance") {
	technology ("cmos");
	delay_model : "table_lookup";
	time_unit : "1ns";
	capacitive_load_unit (1.000000, \
	  "pf");
	input_threshold_pct_rise : 50.0;
	input_threshold_pct_fall : 50.0;
	output_threshold_pct_rise : 50.0;
	output_threshold_pct_fall : 50.0;
	slew_lower_threshold_pct_rise : 20.0;
	slew_lower_threshold_pct_fall : 20.0;
	slew_upper_threshold_pct_rise : 80.0;
	slew_upper_threshold_pct_fall : 80.0;
	slew_derate_from_library : 1.0;
	lu_table_template ("delay_3_4") {
		variable_1 : "input_net_transition";
		index_1 ("1, 2, 3");
		variable_2 : "total_output_net_capacitance";
		index_2 ("1, 2, 3, 4");
	}
	cell ("sky130_fd_io__top_gpiov2") {
		pin (OUT) {
			direction : "input";
			capacitance : 0.0368;
		}
		pin (PAD) {
			direction : "inout";
			internal_power () {
				related_pin : "OUT";
				when : "(  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW )";
			}
			timing () {
				related_pin : "OUT";
				timing_type : "combinational";
				when : "(  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW )";
				cell_rise ("delay_3_4") {
					index_1 ("0.01, 0.5, 1.5");
					index_2 ("1.2, 2.2, 11.2, 101.2");
					values ("1.0260, 1.0780, 1.1560, 1.2600", \
					  "1.1260, 1.1850, 1.2700, 1.3810", \
					  "1.2260, 1.2920, 1.3840, 1.5020");
				}
				rise_transition ("delay_3_4") {
					index_1 ("0.01, 0.5, 1.5");
					index_2 ("1.2, 2.2, 11.2, 101.2");
					values ("2.0260, 2.0780, 2.1560, 2.2600", \
					  "2.1260, 2.1850, 2.2700, 2.3810", \
					  "2.2260, 2.2920, 2.3840, 2.5020");
				}
				cell_fall ("delay_3_4") {
					index_1 ("0.01, 0.5, 1.5");
					index_2 ("1.2, 2.2, 11.2, 101.2");
					values ("3.0260, 3.0780, 3.1560, 3.2600", \
					  "3.1260, 3.1850, 3.2700, 3.3810", \
					  "3.2260, 3.2920, 3.3840, 3.5020");
				}
				fall_transition ("delay_3_4") {
					index_1 ("0.01, 0.5, 1.5");
					index_2 ("1.2, 2.2, 11.2, 101.2");
					values ("4.0260, 4.0780, 4.1560, 4.2600", \
					  "4.1260, 4.1850, 4.2700, 4.3810", \
					  "4.2260, 4.2920, 4.3840, 4.5020");
				}
			}
		}
	}
}
