input_stage: gain, bandwidth, step response, current, common-mode step and cold start
.lib cornerMOSlv.lib mos_tt
.include ../cells/input_stage.sp
.param vdd=0.5
.param tstep=4m
.csparam tstep=4m
.options method=gear reltol=1e-4

* supply ramps from 0 for the cold start
vdda vdda 0 dc {vdd} pwl(0 0 100u {vdd})

* VREF and RE through the bench's source impedance
* RE sits at the balance point found by the DC sweep, moves 0.1 mV below it 1 ms ahead of
* the step, then steps 0.2 mV up across it.
vref vref_s 0 0.2
rref vref_s inp 100k
vre re_s re_step dc 0.2 ac 1
vstep re_step 0 dc 0 pwl(0 0 {tstep-1m} 0 {tstep-1m+10n} -0.1m {tstep} -0.1m {tstep+10n} 0.1m)
rre re_s inm 100k
cinp inp 0 1p
cinm inm 0 1p

x1 vdda 0 inp inm outp outn input_stage

* decision_ff input pair and the wire to it
* Source and drain at VDDA is the pair's largest gate capacitance, while it evaluates.
xldp vdda outp vdda vdda sg13_lv_pmos w=2u l=0.5u ng=1
xldn vdda outn vdda vdda sg13_lv_pmos w=2u l=0.5u ng=1
* wiring: the drawn core's extraction gives 8.6 fF on outp and 8.0 fF on outn, and 3 fF
* more run to the flip-flop outside the core
cwp outp 0 12f
cwn outn 0 11f

* common-mode current step into both outputs
* It is removed ahead of the input step: at slow, 0.05 nA is a seventh of each branch's
* current, and with mismatch it moves the balance point by about 0.1 mV.
icmp 0 outp pwl(0 0 2m 0 2.001m 0.05n 3m 0.05n 3.001m 0)
icmn 0 outn pwl(0 0 2m 0 2.001m 0.05n 3m 0.05n 3.001m 0)

.control
save v(outp) v(outn) v(x1.rail) i(vdda) v(vdda)

* balance point and the gain there
* A few mV off balance one side of the load takes all of its current and the gain rises
* again, so the gain is read at the balance point, not at its peak.
dc vre 0.19 0.21 0.0005
let vd = v(outp)-v(outn)
let g = deriv(vd)
meas dc offset_in when vd=0
meas dc g_balance find g when vd=0
let gain_db = 20*log10(abs(g_balance))
print gain_db
let offset_mv = (offset_in-0.2)*1000
print offset_mv

* small-signal bandwidth at the balance point
alter vre dc = offset_in
ac dec 20 1 10meg
let vdm = mag(v(outp)-v(outn))
meas ac a_low find vdm at=1
let a_corner = a_low/sqrt(2)
meas ac f_pole when vdm=a_corner fall=1
let pole_khz = f_pole/1000
print pole_khz

* junction areas come from the kit subcircuit (as=0 in the cell)
let as_pa = @n.x1.xpa.nsg13_lv_pmos[as]
let ad_pa = @n.x1.xpa.nsg13_lv_pmos[ad]
echo "xpa junction areas as $&as_pa ad $&ad_pa m2"

* cold start, common-mode step and step response
tran 0.5u 4.5m
let vcm = (v(outp)+v(outn))/2
let vd = v(outp)-v(outn)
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
let power_nw = current_na*supply_v
print power_nw
let header_mv = (supply_v-rail_v)*1000
print header_mv
let out_cm_mv = cm_before*1000
print out_cm_mv
let cold_start_ok = (cm_start gt 0.05) * (cm_start lt supply_v-0.05)
print cold_start_ok

* step response
let step_before = tstep - 10u
let step_after = tstep + 400u
meas tran vd_before find vd at=step_before
meas tran vd_after find vd at=step_after
meas tran t_cross when vd=0 fall=1 td=tstep
* A crossing counts only from a positive output to a negative one, each held 10 us before
* the step and 400 us after it. Otherwise the figure reads 1000 us.
let step_sign_ok = (vd_before gt 0) * (vd_after lt 0)
let step_us = (t_cross-tstep)*1e6 + 1000*(1-step_sign_ok)
print step_us
.endc
.end
