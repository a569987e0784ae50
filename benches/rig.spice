* GILFI bench rig

* Every deck that converts includes this file and drives the nodes fd, start_a, mode_a and sleep_a.

.include ../spice/gilfi.spice

* Give nodes behind open switches a DC path, or the operating point fails (1 TOhm still failed at
* ff, 3.63 V, 85 C). 100 GOhm drains 15 pA, under 0.1 mV from a 400 fF node in 2 us.
.option rshunt=1e11

* reltol = 1e-3 halves the run time. In decks whose phase lines are PWL sources it left Vres1 5 mV
* low (held conversions at ss, hot, against 1e-4 and 1e-5), but here the logic's 400 MHz events and
* the step limit set the steps: with trtol = 1 added, the transfer bench's 16 residues at tt came out
* the same to six digits. KLU gave the same residues to 10 uV in about 6 % less CPU time at tt, but
* took more than three times as long as the default solver over four conversions at ff, hot.
* The transfer bench's conversions take steps of at most 0.5 ns: at 1 ns its residues moved by up to
* 0.32 mV at ss, hot, more than the reconstruction stretch row's margin there. The other benches,
* whose rows have millivolts or nanoseconds to spare, take 1 ns, 8 to 17 % less CPU time. Steps of 2.5 ns
* ended in "timestep too small" where a level shifter flips.
.option reltol=1e-3

* supplies, with the stage's own supply currents through vdut_a and vdut_d
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vdut_a vdda vdda_dut 0
vdut_d vddd vddd_dut 0

* references through the reference buffers' output resistance
vrefl_src vrefl_s 0 {1.0 + 0}
vrefh_src vrefh_s 0 {2.0 + 0}
vvcm_src vcm_s 0 {1.5 + 0}
rrefl vrefl_s vrefl 100
rrefh vrefh_s vrefh 100
rvcm vcm_s vcm 100

* pixel on the column line
.include pixel.spice

* stage under test
xdut col vrefl vrefh vcm vres smp rfl rfh cmx sx az fin fb prf pd pd_preamp cmp_clk dcmp vdda_dut 0 vddd_dut 0
+ gilfi

* next stage: HV switch on xfer into a 500 fF MIM sampling capacitor
xls_ns xfer xfer_h xfer_hb vdda 0 vddd 0 lshift
xns_n vres xfer_h vns 0 sg13_hv_nmos w=5u l=0.45u ng=2 m=1
xns_p vns xfer_hb vres vdda sg13_hv_pmos w=14u l=0.45u ng=2 m=1
xcns vns 0 cap_cmim w=18.26e-6 l=18.26e-6 m=1

* Clock the logic from a digital oscillator: an analog clock through a bridge forced two analog
* breakpoints every 2.5 ns and cost four times the run time. It reaches no analog node.
vclock_control clock_control 0 0.5
aclock clock_control d_clk clock_400
.model clock_400 d_osc cntl_array=[0 1] freq_array=[400e6 400e6] duty_cycle=0.5 init_phase=45
+ rise_delay=1e-12 fall_delay=1e-12

* reset, with a falling edge: the Verilated registers see no reset that is low from the start
vrst rst_a 0 pwl(0 {vddd} 1n {vddd} 1.1n 0 5n 0 5.1n {vddd})

* sequencer and column logic, Verilated
abridge_in [dcmp sleep_a mode_a start_a rst_a] [d_dcmp d_sleep d_mode d_start d_rst] bridge_in
acosim [d_dcmp d_sleep d_mode d_start d_rst d_clk]
+ [d_busy d_xfer d_dout2 d_dout1 d_dout0 d_pd_preamp d_pd d_cmp_clk d_prf d_fb d_fin d_az d_sx d_cmx d_rfh d_rfl d_smp]
+ gilfi_logic
abridge_out [d_smp d_rfl d_rfh d_cmx d_sx d_az d_fin d_fb d_prf d_pd d_pd_preamp d_cmp_clk d_xfer d_dout0 d_dout1 d_dout2
+ d_busy] [smp_l rfl_l rfh_l cmx_l sx_l az_l fin_l fb_l prf_l pd_l pd_preamp_l cmp_clk_l xfer_l dout0 dout1 dout2 busy]
+ bridge_out
.model gilfi_logic d_cosim simulation="$ROOT/build/cosim/gilfi_cosim.so"
.model bridge_in adc_bridge in_low={0.4 * vddd} in_high={0.6 * vddd} rise_delay=10p fall_delay=10p
.model bridge_out dac_bridge out_low=0 out_high={vddd} out_undef=0 t_rise=100p t_fall=100p

* kit buffers give the logic lines real edges and drive
xb_smp smp smp_l vddd 0 sg13g2_buf_2
xb_rfl rfl rfl_l vddd 0 sg13g2_buf_2
xb_rfh rfh rfh_l vddd 0 sg13g2_buf_2
xb_cmx cmx cmx_l vddd 0 sg13g2_buf_2
xb_sx sx sx_l vddd 0 sg13g2_buf_2
xb_az az az_l vddd 0 sg13g2_buf_2
xb_fin fin fin_l vddd 0 sg13g2_buf_2
xb_fb fb fb_l vddd 0 sg13g2_buf_2
xb_prf prf prf_l vddd 0 sg13g2_buf_2
xb_pd pd pd_l vddd 0 sg13g2_buf_2
xb_pd_preamp pd_preamp pd_preamp_l vddd 0 sg13g2_buf_2
xb_cmp cmp_clk cmp_clk_l vddd 0 sg13g2_buf_2
xb_xfer xfer xfer_l vddd 0 sg13g2_buf_2
