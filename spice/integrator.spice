* GILFI integrator

.subckt integrator vin vrefl vrefh vcm vres f
+ smp smp_b rfl rfl_b rfh rfh_b cmx cmx_b sx sx_b az az_b fin fin_b fb fb_b prf prf_b
+ ibias pd pd_b vdda vssa

* amplifier and capacitors
xota vcm x vres ibias pd pd_b vdda vssa ota
xcap cst csb x f vssa caparray

* precharge paths: m=4 keeps them under 0.7 kOhm at ss, cold
xrfl vrefl csb rfl rfl_b vdda vssa tgate m=4
xrfh vrefh csb rfh rfh_b vdda vssa tgate m=4
xprf vrefl f prf prf_b vdda vssa tgate m=4
xcmx vcm cst cmx cmx_b vdda vssa tgate m=4
xsx cst x sx sx_b vdda vssa tgate m=4

* sampling and feedback paths
xsmp vin csb smp smp_b vdda vssa tgate m=2
xfin vin f fin fin_b vdda vssa tgate m=2
xfb f vres fb fb_b vdda vssa tgate m=2
xaz x vres az az_b vdda vssa tgate m=1

.include integrator_wires.spice

.ends integrator
