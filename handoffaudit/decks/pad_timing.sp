* pad_timing: OUT edges into the timing bench loads at ${column}
${header}
.temp ${temp}
${state}

* Loads. Every load stays in the circuit behind its own switch resistor, and
* alter closes one switch (${closed} ohm) and opens the rest (${open} ohm)
* before each transient. While out of use a line's input is shorted to
* ground and its far end is terminated in Z0, so that it holds no wave.
* An open resistor passes at most ${leak} at 11 V, and at most ${count} of them
* hang on the pad, which adds less than ${leak_total} to its current.
${loads}

.options ${options}
.control
set num_threads=1
set wr_singlescale
${analyses}
rusage all
quit 0
.endc
.end
