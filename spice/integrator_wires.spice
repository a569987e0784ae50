* Integrator wire loads, estimated

* Estimates for the drawn array: about 0.1 fF/um of Metal2 to Metal4 and each switch's routing.
* Drop this file once the extracted integrator is simulated.
cw_x x vssa 5f
cw_cst cst vssa 8f
cw_csb csb vssa 15f
cw_f f vssa 15f
cw_vres vres vssa 20f
