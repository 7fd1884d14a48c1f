* ============================================================================
* pad_state.spi   Supplies and pin state of the pad under test
* ============================================================================

* supplies
VCCD     vccd     0  ${vccd}
VCCHIB   vcchib   0  ${vcchib}
VDDIO    vddio    0  ${vddio}
VDDIO_Q  vddio_q  0  ${vddio_q}
VDDA     vdda     0  ${vdda}
VSWITCH  vswitch  0  ${vswitch}
VSSD     vssd     0  0
VSSA     vssa     0  0
VSSIO    vssio    0  0
VSSIO_Q  vssio_q  0  0

* drive mode and data
VDM2     dm2      0  ${dm2}
VDM1     dm1      0  ${dm1}
VDM0     dm0      0  ${dm0}
VSLOW    slow     0  ${slow}
VOE_N    oe_n     0  ${oe_n}
${out_source}

* held controls, as the kit Liberty's OUT to PAD tables give them
VENABLE_H         enable_h         0  ${vddio}
VHLD_H_N          hld_h_n          0  ${vddio}
VENABLE_VDDA_H    enable_vdda_h    0  ${vddio}
VENABLE_VSWITCH_H enable_vswitch_h 0  ${vddio}
VENABLE_VDDIO     enable_vddio     0  ${vcchib}
VINP_DIS          inp_dis          0  ${inp_dis}
VHLD_OVR          hld_ovr          0  0
VENABLE_INP_H     enable_inp_h     0  0
VIB_MODE_SEL      ib_mode_sel      0  0
VVTRIP_SEL        vtrip_sel        0  0
VANALOG_EN        analog_en        0  0
VANALOG_POL       analog_pol       0  0
VANALOG_SEL       analog_sel       0  0

* pad under test
XDUT amuxbus_a amuxbus_b analog_en analog_pol analog_sel dm2 dm1 dm0
+ enable_h enable_inp_h enable_vdda_h enable_vddio enable_vswitch_h hld_h_n
+ hld_ovr ib_mode_sel in in_h inp_dis oe_n out pad pad_a_esd_0_h
+ pad_a_esd_1_h pad_a_noesd_h slow tie_hi_esd tie_lo_esd vccd vcchib vdda
+ vddio vddio_q vssa vssd vssio vssio_q vswitch vtrip_sel
+ sky130_fd_io__top_gpiov2
