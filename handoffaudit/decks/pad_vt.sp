* pad_vt: OUT ${edge} into ${r_fixture} ohm fixtures at ${column}
${header}
.temp ${temp}
${state}

* fixture
RFIXTURE pad fixture ${r_fixture}
VFIXTURE fixture 0 0

* The pad's drive keeps rising for about 150 ns after the edge, so the runs
* are long, and the step is left free to grow to 4 ns in the tail. The 80%
* point of the rising edge into 50 ohm to ground lies on a knee that climbs
* about 2% of the swing per ns, so a shift of 0.1% of the swing there moves
* its 20 to 80% time by about 3%. reltol is 1e-4 because with the default
* of 1e-3 that time at tt moved by 2% between step limits of 250 ps and
* 62.5 ps, and by 10% between trtol = 3 and trtol = 1. With reltol = 1e-4
* and trtol = 1 it stays within 0.1% for step limits from 8 ns to 62.5 ps.
* With the pad settled at Vcc the fixture current is near zero, and the
* default abstol of 1 pA stopped the rising edge into the Vcc fixture at
* 470 ns, so abstol is 100 pA.
.options ${options}
.control
set num_threads=1
set wr_singlescale
${analyses}
rusage all
quit 0
.endc
.end
