/* No arc matches: each differs from the wanted one in one way. */
library ("pad_no_arc") {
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
			capacitance : 1.2;
			internal_power () {
				related_pin : "OUT";
				when : "(  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW )";
			}
			timing () {
				related_pin : "OUT";
				timing_type : "combinational";
				when : "(  !OE_N & DM[2] & DM[1] & !DM[0] & SLOW )";
				cell_rise ("delay_3_4") {
					index_1 ("0.01, 0.5, 1.5");
					index_2 ("1.2, 2.2, 11.2, 101.2");
					values ("11.0260, 11.0780, 11.1560, 11.2600", \
					  "11.1260, 11.1850, 11.2700, 11.3810", \
					  "11.2260, 11.2920, 11.3840, 11.5020");
				}
				rise_transition ("delay_3_4") {
					index_1 ("0.01, 0.5, 1.5");
					index_2 ("1.2, 2.2, 11.2, 101.2");
					values ("12.0260, 12.0780, 12.1560, 12.2600", \
					  "12.1260, 12.1850, 12.2700, 12.3810", \
					  "12.2260, 12.2920, 12.3840, 12.5020");
				}
				cell_fall ("delay_3_4") {
					index_1 ("0.01, 0.5, 1.5");
					index_2 ("1.2, 2.2, 11.2, 101.2");
					values ("13.0260, 13.0780, 13.1560, 13.2600", \
					  "13.1260, 13.1850, 13.2700, 13.3810", \
					  "13.2260, 13.2920, 13.3840, 13.5020");
				}
				fall_transition ("delay_3_4") {
					index_1 ("0.01, 0.5, 1.5");
					index_2 ("1.2, 2.2, 11.2, 101.2");
					values ("14.0260, 14.0780, 14.1560, 14.2600", \
					  "14.1260, 14.1850, 14.2700, 14.3810", \
					  "14.2260, 14.2920, 14.3840, 14.5020");
				}
			}
			timing () {
				related_pin : "OE_N";
				timing_type : "three_state_enable";
				when : "(  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW )";
				cell_rise ("delay_3_4") {
					index_1 ("0.01, 0.5, 1.5");
					index_2 ("1.2, 2.2, 11.2, 101.2");
					values ("21.0260, 21.0780, 21.1560, 21.2600", \
					  "21.1260, 21.1850, 21.2700, 21.3810", \
					  "21.2260, 21.2920, 21.3840, 21.5020");
				}
				rise_transition ("delay_3_4") {
					index_1 ("0.01, 0.5, 1.5");
					index_2 ("1.2, 2.2, 11.2, 101.2");
					values ("22.0260, 22.0780, 22.1560, 22.2600", \
					  "22.1260, 22.1850, 22.2700, 22.3810", \
					  "22.2260, 22.2920, 22.3840, 22.5020");
				}
				cell_fall ("delay_3_4") {
					index_1 ("0.01, 0.5, 1.5");
					index_2 ("1.2, 2.2, 11.2, 101.2");
					values ("23.0260, 23.0780, 23.1560, 23.2600", \
					  "23.1260, 23.1850, 23.2700, 23.3810", \
					  "23.2260, 23.2920, 23.3840, 23.5020");
				}
				fall_transition ("delay_3_4") {
					index_1 ("0.01, 0.5, 1.5");
					index_2 ("1.2, 2.2, 11.2, 101.2");
					values ("24.0260, 24.0780, 24.1560, 24.2600", \
					  "24.1260, 24.1850, 24.2700, 24.3810", \
					  "24.2260, 24.2920, 24.3840, 24.5020");
				}
			}
			timing () {
				related_pin : "OUT";
				timing_type : "three_state_enable_rise";
				when : "(  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW )";
				cell_rise ("delay_3_4") {
					index_1 ("0.01, 0.5, 1.5");
					index_2 ("1.2, 2.2, 11.2, 101.2");
					values ("31.0260, 31.0780, 31.1560, 31.2600", \
					  "31.1260, 31.1850, 31.2700, 31.3810", \
					  "31.2260, 31.2920, 31.3840, 31.5020");
				}
				rise_transition ("delay_3_4") {
					index_1 ("0.01, 0.5, 1.5");
					index_2 ("1.2, 2.2, 11.2, 101.2");
					values ("32.0260, 32.0780, 32.1560, 32.2600", \
					  "32.1260, 32.1850, 32.2700, 32.3810", \
					  "32.2260, 32.2920, 32.3840, 32.5020");
				}
				cell_fall ("delay_3_4") {
					index_1 ("0.01, 0.5, 1.5");
					index_2 ("1.2, 2.2, 11.2, 101.2");
					values ("33.0260, 33.0780, 33.1560, 33.2600", \
					  "33.1260, 33.1850, 33.2700, 33.3810", \
					  "33.2260, 33.2920, 33.3840, 33.5020");
				}
				fall_transition ("delay_3_4") {
					index_1 ("0.01, 0.5, 1.5");
					index_2 ("1.2, 2.2, 11.2, 101.2");
					values ("34.0260, 34.0780, 34.1560, 34.2600", \
					  "34.1260, 34.1850, 34.2700, 34.3810", \
					  "34.2260, 34.2920, 34.3840, 34.5020");
				}
			}
			timing () {
				related_pin : "OUT";
				timing_type : "combinational";
				when : "(  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW & ENABLE_H )";
				cell_rise ("delay_3_4") {
					index_1 ("0.01, 0.5, 1.5");
					index_2 ("1.2, 2.2, 11.2, 101.2");
					values ("41.0260, 41.0780, 41.1560, 41.2600", \
					  "41.1260, 41.1850, 41.2700, 41.3810", \
					  "41.2260, 41.2920, 41.3840, 41.5020");
				}
				rise_transition ("delay_3_4") {
					index_1 ("0.01, 0.5, 1.5");
					index_2 ("1.2, 2.2, 11.2, 101.2");
					values ("42.0260, 42.0780, 42.1560, 42.2600", \
					  "42.1260, 42.1850, 42.2700, 42.3810", \
					  "42.2260, 42.2920, 42.3840, 42.5020");
				}
				cell_fall ("delay_3_4") {
					index_1 ("0.01, 0.5, 1.5");
					index_2 ("1.2, 2.2, 11.2, 101.2");
					values ("43.0260, 43.0780, 43.1560, 43.2600", \
					  "43.1260, 43.1850, 43.2700, 43.3810", \
					  "43.2260, 43.2920, 43.3840, 43.5020");
				}
				fall_transition ("delay_3_4") {
					index_1 ("0.01, 0.5, 1.5");
					index_2 ("1.2, 2.2, 11.2, 101.2");
					values ("44.0260, 44.0780, 44.1560, 44.2600", \
					  "44.1260, 44.1850, 44.2700, 44.3810", \
					  "44.2260, 44.2920, 44.3840, 44.5020");
				}
			}
			timing () {
				related_pin : "OUT";
				timing_type : "combinational";
				when : "(  !OE_N & DM[2] & DM[1] & !DM[0] )";
				cell_rise ("delay_3_4") {
					index_1 ("0.01, 0.5, 1.5");
					index_2 ("1.2, 2.2, 11.2, 101.2");
					values ("51.0260, 51.0780, 51.1560, 51.2600", \
					  "51.1260, 51.1850, 51.2700, 51.3810", \
					  "51.2260, 51.2920, 51.3840, 51.5020");
				}
				rise_transition ("delay_3_4") {
					index_1 ("0.01, 0.5, 1.5");
					index_2 ("1.2, 2.2, 11.2, 101.2");
					values ("52.0260, 52.0780, 52.1560, 52.2600", \
					  "52.1260, 52.1850, 52.2700, 52.3810", \
					  "52.2260, 52.2920, 52.3840, 52.5020");
				}
				cell_fall ("delay_3_4") {
					index_1 ("0.01, 0.5, 1.5");
					index_2 ("1.2, 2.2, 11.2, 101.2");
					values ("53.0260, 53.0780, 53.1560, 53.2600", \
					  "53.1260, 53.1850, 53.2700, 53.3810", \
					  "53.2260, 53.2920, 53.3840, 53.5020");
				}
				fall_transition ("delay_3_4") {
					index_1 ("0.01, 0.5, 1.5");
					index_2 ("1.2, 2.2, 11.2, 101.2");
					values ("54.0260, 54.0780, 54.1560, 54.2600", \
					  "54.1260, 54.1850, 54.2700, 54.3810", \
					  "54.2260, 54.2920, 54.3840, 54.5020");
				}
			}
		}
	}
}
