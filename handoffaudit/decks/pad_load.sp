* pad_load: OUT edges into the kit loads, pin capacitance and currents at ${column}
${header}
.temp ${temp}
${state}

* load
CLOAD    pad      0     ${load}

* Pin source, open during the edges. RPAD is altered to 100 uohm for the pin
* runs, which holds the pin within 0.1 mV up to 1 A. At 1 uohm rounding moved
* a 40 nA current by 0.4 nA.
RPAD     pad      pin   ${r_open}
VPAD     pin      ramp  dc 0 ac 1
VRAMP    ramp     0     pwl(0 0 ${ramp_time} ${vcc})

.options klu
.control
set num_threads=1
set wr_singlescale
${analyses}
rusage all
quit 0
.endc
.end
