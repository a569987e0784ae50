* GILFI wire loads, estimated

* Phase lines run about 100 um from the level shifters to the switches.
cw_smp smp_h vssa 10f
cw_smpb smp_hb vssa 10f
cw_rfl rfl_h vssa 10f
cw_rflb rfl_hb vssa 10f
cw_rfh rfh_h vssa 10f
cw_rfhb rfh_hb vssa 10f
cw_cmx cmx_h vssa 10f
cw_cmxb cmx_hb vssa 10f
cw_sx sx_h vssa 10f
cw_sxb sx_hb vssa 10f
cw_az az_h vssa 10f
cw_azb az_hb vssa 10f
cw_fin fin_h vssa 10f
cw_finb fin_hb vssa 10f
cw_fb fb_h vssa 10f
cw_fbb fb_hb vssa 10f
cw_prf prf_h vssa 10f
cw_prfb prf_hb vssa 10f

* comparator input and bias lines
cw_f f vssa 10f
cw_iota iota vssa 20f
cw_icmp icmp vssa 20f

* strap joining the integrator's summing node x to the OTA's inverting input
cw_x x vssa 2f
