* GILFI integrator

* x is the summing node and xt the OTA's inverting input. They are two nets so that the loop bench
* can break the loop between them; the level above joins them.
.subckt integrator vin vrefl vrefh vcm vres f x xt
+ smp smp_b rfl rfl_b rfh rfh_b cmx cmx_b sx sx_b az az_b fin fin_b fb fb_b prf prf_b
+ ibias pd pd_b vdda vssa

* amplifier and capacitors
xota vcm xt vres ibias pd pd_b vdda vssa ota
xcap cst csb x f vssa caparray

* precharge paths: four units keep them under 0.7 kOhm at ss, cold. Each unit is its own
* instance, so each draws its own mismatch.
xrfl1 vrefl csb rfl rfl_b vdda vssa tgate
xrfl2 vrefl csb rfl rfl_b vdda vssa tgate
xrfl3 vrefl csb rfl rfl_b vdda vssa tgate
xrfl4 vrefl csb rfl rfl_b vdda vssa tgate
xrfh1 vrefh csb rfh rfh_b vdda vssa tgate
xrfh2 vrefh csb rfh rfh_b vdda vssa tgate
xrfh3 vrefh csb rfh rfh_b vdda vssa tgate
xrfh4 vrefh csb rfh rfh_b vdda vssa tgate
xprf1 vrefl f prf prf_b vdda vssa tgate
xprf2 vrefl f prf prf_b vdda vssa tgate
xprf3 vrefl f prf prf_b vdda vssa tgate
xprf4 vrefl f prf prf_b vdda vssa tgate
xcmx1 vcm cst cmx cmx_b vdda vssa tgate
xcmx2 vcm cst cmx cmx_b vdda vssa tgate
xcmx3 vcm cst cmx cmx_b vdda vssa tgate
xcmx4 vcm cst cmx cmx_b vdda vssa tgate
xsx1 cst x sx sx_b vdda vssa tgate
xsx2 cst x sx sx_b vdda vssa tgate
xsx3 cst x sx sx_b vdda vssa tgate
xsx4 cst x sx sx_b vdda vssa tgate

* sampling and feedback paths
xsmp1 vin csb smp smp_b vdda vssa tgate
xsmp2 vin csb smp smp_b vdda vssa tgate
xfin1 vin f fin fin_b vdda vssa tgate
xfin2 vin f fin fin_b vdda vssa tgate
xfb1 f vres fb fb_b vdda vssa tgate
xfb2 f vres fb fb_b vdda vssa tgate
xaz1 x vres az az_b vdda vssa tgate

.ends integrator
