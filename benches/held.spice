* Integrator held in one phase, with its loads

* The integrator cell with every switch gate on a port (rfh and prf stay open). The comparator loads
* F, and the output reaches the next stage's switch and capacitor through the column stage's
* output resistor. 10 GOhm resistors hold the nodes that
* float at DC, except the summing node x and the OTA input xt, which each bench ties as it needs.
* Against the junction leakage of the extracted core at 85 C, 1 TOhm left the operating point
* without a solution; 10 GOhm is negligible against the capacitors above 1 kHz.
.subckt held xt x out f
+ smp smp_b rfl rfl_b cmx cmx_b sx sx_b az az_b fin fin_b fb fb_b ns ns_b
+ vin vcm vrefl clk pd pd_b vdda vddd
xbias pd pd_b ib icmp vdda 0 bias
xint vin vrefl vrefl vcm out f x xt
+ smp smp_b rfl rfl_b 0 vdda cmx cmx_b sx sx_b az az_b fin fin_b fb fb_b 0 vdda
+ ib pd pd_b vdda 0 integrator
xcmp f vcm vcm icmp clk dout pd pd_b 0 vdda vdda 0 vddd 0 comparator
xrout out outr 0 rppd w=1e-6 l=58e-6 b=0 m=1
xns_n outr ns vns 0 sg13_hv_nmos w=5u l=0.45u ng=2 m=1
xns_p vns ns_b outr vdda sg13_hv_pmos w=14u l=0.45u ng=2 m=1
xcns vns 0 cap_cmim w=18.26e-6 l=18.26e-6 m=1
cw_f f 0 10f
rdc_cst xint.cst vcm 1e10
rdc_csb xint.csb vrefl 1e10
rdc_f f vcm 1e10
rdc_ns vns vcm 1e10
.ends held
