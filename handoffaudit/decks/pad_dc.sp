* pad_dc: V-I sweeps, C_comp and OUT and OE_N ramps of the pad at ${column}
${header}
.temp ${temp}
${state}

* unit ramp, scaled per source by the gain of its VCVS
VUNIT    unit     0         pwl(0 0 ${ramp_time} 1)

* V-I ramp of 1 V a second, scaled by the gain of ESWEEP
VSWEEP   sweep    0         pwl(0 0 1 1)

* PAD source, through RPAD. RPAD is altered to 100 uohm for the V-I ramps,
* the C_comp points and the C_comp ramp, where it moves the pin by 0.1 mV
* per ampere, and back to open for the OUT and OE_N ramps, which need PAD
* free.
RPAD     pad      pin       ${r_open}
VPAD     pin      pad_step  dc 0 ac 1
EPAD     pad_step pad_sweep unit 0 0
ESWEEP   pad_sweep 0        sweep 0 0

.options klu abstol=${abstol}
.control
set num_threads=1
set wr_singlescale
${analyses}
rusage all
quit 0
.endc
.end
