pearc period jitter estimate from .noise
.include "../spice/pearc_osc.spice"
.include "../spice/pearc_dtse.spice"
.include "sources.spice"

* core and converter at the typical code
xosc vdd 0 ibias en_core trim4 trim3 trim2 trim1 trim0 ssc4 ssc3 ssc2 ssc1 ssc0 drn_p drn_n pearc_osc
xdtse vdd 0 ibias en_core drn_p drn_n cmp pearc_dtse
cdrn_p drn_p 0 3f $ 30 um of metal 2 to the converter
cdrn_n drn_n 0 3f $ 30 um of metal 2 to the converter
xload_inverter cmp 0 0 vdd vdd cmp_b sky130_fd_sc_hd__inv_2
xload_flop cmp 0 0 0 vdd vdd load_q sky130_fd_sc_hd__dfxtp_1

* The operating point for .noise takes the dc value, with the core enabled, while the transient starts stopped.
ven en_drive 0 dc {vdd} pwl(0 0 1n 0 1.05n {vdd})
ren en_drive en_core 1k

* input reference for .noise, apart from the circuit
vnoise_reference reference 0 dc 0 ac 1
rnoise_reference reference 0 1k

* resistor noise check against an ideal resistor of the same value
icheck_kit 0 check_kit dc 100u ac 1
xcheck_kit check_kit 0 0 sky130_fd_pr__res_high_po w=1.41 l=4.9
icheck_ideal 0 check_ideal dc 100u ac 1
rcheck_ideal check_ideal 0 {check_ohms}
.param check_ohms=1k

.control
save v(drn_p) v(drn_n) v(check_kit)
tran 5p 30n 0 5p

* slope of the drain difference at its zero crossings
let difference = v(drn_p) - v(drn_n)
let slope = abs(deriv(difference))
meas tran crossing when difference=0 cross=12
meas tran slope_crossing find slope at=crossing
set slope_value = $&slope_crossing

* differential drain noise at the switching point
* The save list of the transient also limits .noise, which then saves nothing, so it is cleared first.
delete all
op
let kit_ohms = v(check_kit)/100u
set check_value = $&kit_ohms
noise v(drn_p, drn_n) vnoise_reference dec 20 1e5 2e10
let drain_noise_v = noise2.onoise_total
let jitter_rms_ps = 1e12*sqrt(2)*drain_noise_v/$slope_value
let drain_noise_uv = 1e6*drain_noise_v
let slope_v_per_ns = 1e-9*$slope_value
echo "drain_noise_uv = $&drain_noise_uv"
echo "slope_v_per_ns = $&slope_v_per_ns"
echo "jitter_rms_ps = $&jitter_rms_ps"

* kit resistor against an ideal one
alterparam check_ohms = $check_value
reset
noise v(check_kit) icheck_kit lin 1 1e6 1e6
let kit_density = onoise_spectrum
set kit_value = $&kit_density
noise v(check_ideal) icheck_ideal lin 1 1e6 1e6
let rnoise_ratio = $kit_value/onoise_spectrum
echo "rnoise_ratio = $&rnoise_ratio"
.endc
.end
