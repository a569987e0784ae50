GILFI bias start-up after a supply ramp, after power-down release and after the core stops

.param vdd=3.3 vddd=1.2
.csparam vtop={vdd}

* supply ramp from zero over 1 us, power-down from 4 us to 6 us
vdda vdda 0 pwl(0 0 0.1u 0 1.1u {vdd})
vpd pd_s 0 pwl(0 0 4u 0 4.0002u {vdd} 6u {vdd} 6.0002u 0)
rpd pd_s pd 1k
* pd_b from an HV inverter, so it follows the ramp
xmpi pd_b pd vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1 m=1
xmni pd_b pd 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1

* bias generator loaded by the OTA's and the comparator's own input diodes
xbias pd pd_b iota_b icmp_b vdda 0 bias
viota iota_b iota 0
vicmp icmp_b icmp 0
vvcm vcm 0 {1.5 + 0}
vclk clk 0 0
vddd vddd 0 {vddd}
xota vcm vcm out iota pd pd_b vdda 0 ota
xcmp vcm vcm vcm icmp clk dout pd pd_b 0 vdda vdda 0 vddd 0 comparator
cout out 0 0.5p

* stop the core with vdda steady and pd low: clamp its gates to their zero-current levels from 9 us
* to 9.5 us, then let go
vstop stop 0 pwl(0 0 9u 0 9.0002u {vdd} 9.5u {vdd} 9.5002u 0)
vstopb stop_b 0 pwl(0 {vdd} 9u {vdd} 9.0002u 0 9.5u 0 9.5002u {vdd})
xmstopn xbias.ngate stop 0 0 sg13_hv_nmos w=2u l=0.5u ng=1 m=1
xmstopp xbias.pgate stop_b vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1 m=1

.option method=gear reltol=1e-4

.control
tran 1n 13u 0 2n

* settled currents before power-down and at the end
meas tran iota_set avg i(viota) from=3.5u to=4u
meas tran icmp_set avg i(vicmp) from=3.5u to=4u
meas tran iota_end avg i(viota) from=8.5u to=9u
meas tran icmp_end avg i(vicmp) from=8.5u to=9u

* last time each current leaves its 5% band, after the ramp ends and after release
let out_ota = abs(i(viota) / iota_set - 1) gt 0.05
let out_cmp = abs(i(vicmp) / icmp_set - 1) gt 0.05
meas tran ramp_ota when out_ota=0.5 fall=last from=0 to=3.9u
meas tran ramp_cmp when out_cmp=0.5 fall=last from=0 to=3.9u
let out_ota_pd = abs(i(viota) / iota_end - 1) gt 0.05
let out_cmp_pd = abs(i(vicmp) / icmp_end - 1) gt 0.05
meas tran release_ota when out_ota_pd=0.5 fall=last from=5u to=9u
meas tran release_cmp when out_cmp_pd=0.5 fall=last from=5u to=9u
meas tran stop_ota when out_ota_pd=0.5 fall=last from=9.4u to=13u
meas tran stop_cmp when out_cmp_pd=0.5 fall=last from=9.4u to=13u
meas tran iota_stop avg i(viota) from=12.5u to=13u

* start-up time: the later of both outputs, from the ramp's end, from pd release and from the stop
let after_ramp = ramp_ota - 1.1u
if ramp_cmp gt ramp_ota
  let after_ramp = ramp_cmp - 1.1u
end
if after_ramp lt 0
  let after_ramp = 0
end
let after_release = release_ota - 6u
if release_cmp gt release_ota
  let after_release = release_cmp - 6u
end
let after_stop = stop_ota - 9.5u
if stop_cmp gt stop_ota
  let after_stop = stop_cmp - 9.5u
end
let start_us = 1e6 * after_release
if after_ramp gt after_release
  let start_us = 1e6 * after_ramp
end
if 1e6 * after_stop gt start_us
  let start_us = 1e6 * after_stop
end
let restart_us = 1e6 * after_stop
let iota_stop_ua = 1e6 * iota_stop
let iota_ua = 1e6 * iota_set
let icmp_ua = 1e6 * icmp_set
print iota_ua icmp_ua iota_stop_ua restart_us start_us
.endc
