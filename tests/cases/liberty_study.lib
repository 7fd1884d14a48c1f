/* Made-up pad library for the study's own testbench: a 100 ohm driver
   into the load and a 1.5 pF pin. */
library ("pad_study") {
	time_unit : "1ns";
	capacitive_load_unit (1.000000, "pf");
	input_threshold_pct_rise : 50.0;
	input_threshold_pct_fall : 50.0;
	output_threshold_pct_rise : 50.0;
	output_threshold_pct_fall : 50.0;
	slew_lower_threshold_pct_rise : 20.0;
	slew_lower_threshold_pct_fall : 20.0;
	slew_upper_threshold_pct_rise : 80.0;
	slew_upper_threshold_pct_fall : 80.0;
	slew_derate_from_library : 1.0;
	lu_table_template ("delay_2_2") {
		variable_1 : "input_net_transition";
		index_1 ("1, 2");
		variable_2 : "total_output_net_capacitance";
		index_2 ("1, 2");
	}
	cell ("sky130_fd_io__top_gpiov2") {
		pin (PAD) {
			direction : "inout";
			capacitance : 1.5;
			timing () {
				related_pin : "OUT";
				timing_type : "combinational";
				when : "(  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW )";
				cell_rise ("delay_2_2") {
					index_1 ("0.01, 0.5");
					index_2 ("2.5, 11.5");
					values ("0.2, 0.8", "0.3, 0.9");
				}
				rise_transition ("delay_2_2") {
					index_1 ("0.01, 0.5");
					index_2 ("2.5, 11.5");
					values ("0.35, 1.6", "0.36, 1.61");
				}
				cell_fall ("delay_2_2") {
					index_1 ("0.01, 0.5");
					index_2 ("2.5, 11.5");
					values ("0.2, 0.8", "0.3, 0.9");
				}
				fall_transition ("delay_2_2") {
					index_1 ("0.01, 0.5");
					index_2 ("2.5, 11.5");
					values ("0.35, 1.6", "0.36, 1.61");
				}
			}
		}
	}
}
