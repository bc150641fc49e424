input_stage: gain, current, common-mode step and cold start
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include ../cells/input_stage.sp
.param vdd=0.5
.options method=gear reltol=1e-4

* supply ramps from 0 for the cold start
vdda vdda 0 dc {vdd} pwl(0 0 100u {vdd})
* VREF and RE through the bench's source impedance
vref vref_s 0 0.2
rref vref_s inp 100k
vre re_s 0 dc 0.2 pwl(0 0.2 2.9m 0.2 2.9m 0.2 3m 0.2)
rre re_s inm 100k
cinp inp 0 1p
cinm inm 0 1p

x1 vdda 0 inp inm outp outn input_stage

* decision_ff inputs as the load
cldp outp 0 5f
cldn outn 0 5f

* common-mode current step into both outputs
icmp 0 outp pwl(0 0 2m 0 2.001m 0.05n)
icmn 0 outn pwl(0 0 2m 0 2.001m 0.05n)

.control
save v(outp) v(outn) v(x1.rail) i(vdda) v(vdda)
tran 0.5u 3m
let vcm = (v(outp)+v(outn))/2
meas tran cm_start find vcm at=0.5m
meas tran cm_before avg vcm from=1.8m to=2m
meas tran cm_peak max vcm from=2m to=3m
meas tran cm_final avg vcm from=2.8m to=3m
let cm_overshoot_pct = 100*(cm_peak-cm_final)/(cm_final-cm_before)
print cm_overshoot_pct
meas tran i_avg avg i(vdda) from=1.5m to=2m
let current_na = -i_avg*1e9
print current_na
meas tran rail_v avg v(x1.rail) from=1.5m to=2m
meas tran supply_v avg v(vdda) from=1.5m to=2m
let header_mv = (supply_v-rail_v)*1000
print header_mv
let out_cm_mv = cm_before*1000
print out_cm_mv
let cold_start_ok = (cm_start gt 0.05) * (cm_start lt supply_v-0.05)
print cold_start_ok

* DC gain around the balance point
dc vre 0.19 0.21 0.0005
let vd = v(outp)-v(outn)
let g = deriv(vd)
meas dc gpeak min g
let gain_db = 20*log10(abs(gpeak))
print gain_db
meas dc offset_in when vd=0
let offset_mv = (offset_in-0.2)*1000
print offset_mv
.endc
.end
