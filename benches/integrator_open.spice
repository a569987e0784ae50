* Integrator with its loop open, for loop-gain and noise benches

* The same OTA, capacitors, switches and wire loads as spice/integrator.spice, with the OTA's
* inverting input on its own port xt and every switch gate on a port (rfh and prf stay open). The comparator loads F and the
* next stage's switch and capacitor load the output. 1 TOhm resistors hold the nodes that float at DC,
* except the summing node x, which each bench ties as it needs.
.subckt integrator_open xt x out f csb cst
+ smp smp_b rfl rfl_b cmx cmx_b sx sx_b az az_b fin fin_b fb fb_b ns ns_b
+ vin vcm vrefl clk pd pd_b vdda vddd
xbias pd pd_b ib icmp vdda 0 bias
xota vcm xt out ib pd pd_b vdda 0 ota
xcap cst csb x f 0 caparray
xrfl vrefl csb rfl rfl_b vdda 0 tgate m=4
xrfh vrefl csb 0 vdda vdda 0 tgate m=4
xprf vrefl f 0 vdda vdda 0 tgate m=4
xcmx vcm cst cmx cmx_b vdda 0 tgate m=4
xsx cst x sx sx_b vdda 0 tgate m=4
xsmp vin csb smp smp_b vdda 0 tgate m=2
xfin vin f fin fin_b vdda 0 tgate m=2
xfb f out fb fb_b vdda 0 tgate m=2
xaz x out az az_b vdda 0 tgate m=1
xcmp f vcm vcm icmp clk dout pd pd_b vdda 0 vddd 0 comparator
xns out vns ns ns_b vdda 0 tgate m=2
xcns vns 0 cap_cmim w=18.26e-6 l=18.26e-6 m=1
cw_x x 0 5f
cw_cst cst 0 8f
cw_csb csb 0 15f
cw_f f 0 25f
cw_out out 0 20f
rdc_cst cst vcm 1e12
rdc_csb csb vrefl 1e12
rdc_f f vcm 1e12
rdc_ns vns vcm 1e12
.ends integrator_open
