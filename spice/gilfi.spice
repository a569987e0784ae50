* GILFI column stage

* The integrator is a cell of its own, drawn and extracted, so this level does not include it.

.subckt gilfi vin vrefl vrefh vcm vres
+ smp rfl rfh cmx sx az fin fb prf pd pd_preamp cmp_clk dcmp
+ vdda vssa vddd vssd

* integrator, with its summing node and the OTA's inverting input joined here
xint vin vrefl vrefh vcm vo f x x
+ smp_h smp_hb rfl_h rfl_hb rfh_h rfh_hb cmx_h cmx_hb sx_h sx_hb az_h az_hb fin_h fin_hb fb_h fb_hb prf_h prf_hb
+ iota pd_h pd_hb vdda vssa integrator

* Limit the band in which the next stage samples the OTA's noise: 15 kOhm with its 500 fF is an
* 8 ns pole. 20 kOhm left 0.22 mV to settle in the second half of the xfer pulse at ss, 85 C.
xrout vo vres vssa rppd w=1e-6 l=58e-6 b=0 m=1

* comparator reads F against VCM; its preamplifier wakes 160 steps after the rest of the stage
xcmp f vcm vcm icmp cmp_clk dcmp pd_h pd_hb pd_preamp_h pd_preamp_hb vdda vssa vddd vssd comparator

* bias
xbias pd_h pd_hb iota icmp vdda vssa bias

* level shifters
xls_smp smp smp_h smp_hb vdda vssa vddd vssd lshift
xls_rfl rfl rfl_h rfl_hb vdda vssa vddd vssd lshift
xls_rfh rfh rfh_h rfh_hb vdda vssa vddd vssd lshift
xls_cmx cmx cmx_h cmx_hb vdda vssa vddd vssd lshift
xls_sx sx sx_h sx_hb vdda vssa vddd vssd lshift
xls_az az az_h az_hb vdda vssa vddd vssd lshift
xls_fin fin fin_h fin_hb vdda vssa vddd vssd lshift
xls_fb fb fb_h fb_hb vdda vssa vddd vssd lshift
xls_prf prf prf_h prf_hb vdda vssa vddd vssd lshift
xls_pd pd pd_h pd_hb vdda vssa vddd vssd lshift
xls_pd_preamp pd_preamp pd_preamp_h pd_preamp_hb vdda vssa vddd vssd lshift

.include gilfi_wires.spice

.ends gilfi
