* gain: pull-up and pull-down unit charges as the calibration sees them (onto cal_cap through the calibration switch) and as the measurement does (onto the cell through the CE switch)
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../cells/sources.sp
.include ../cells/cal_switches.sp
.include ../cells/cal_cap.sp

.options method=gear reltol=1e-4

* Jewelo counts its estimate in pull-up units: Kf = p0/n0 from the calibration carries
* each pull-down into pull-up units, so the estimate scales with the pull-up charge on
* cal_cap, and its error against the nominal 20 nA x 40 us = 0.8 pC is the block's gain
* error. The pull-down's own value cancels except where it differs between cal_cap and
* the cell, which the ratio figure shows.

* supplies and bias reference (5 nA with 10 GOhm and 1 pF of source impedance)
vdda vdda 0 {vdd}
vddh vddh 0 {vddh}
iref 0 ibias 5n
rref ibias 0 10g
cref ibias 0 1p

* pulse pattern, one 40 us period a letter (generated, see the file's first line)
* periods 0-13 p/n on cal_cap, 14-15 idle with cal falling at 15.5,
* 16-29 p/n on the cell, 30-37 downs then up, down at 38-39, 40-47 ups then down, up at 48-49,
* 50 idle
.include include/gain_pattern.sp

* drivers: dn and dp scaled to VDDA through 10 kOhm as the level shifters' outputs are,
* cal and calb on VDDH as the logic drives them
ednd dnd 0 dnl 0 {vdd}
edpd dpd 0 dpl 0 {vdd}
rdn dnd dn 10k
rdp dpd dp 10k
cdn dn 0 5f
cdp dp 0 5f
ecal cal 0 call 0 {vddh}
ecalb calb 0 vddh cal 1
* cal_cap starts 20 mV under the set point, so the alternating pulses swing it
* 0.18 V to 0.22 V about 0.2 V, as they do in the calibration
.ic v(ccal)=0.18

* the cell's CE and RE near the set point, as in the loop (the 4 nF double layer moves
* 0.2 mV a pulse); the input stage's gate on inm as 20 fF
vce ce 0 0.2
vre re 0 0.2
cinm inm 0 20f

xsrc vdda 0 ibias dn dp out sources
xsw vdda 0 cal calb out ce re inm ccal_sw cal_switches
* charge into cal_cap, through a sense source between the switch and the capacitor
vsense ccal_sw ccal 0
xcap 0 ccal cal_cap

.save i(vsense) i(vce) v(ccal) v(out) v(vdda) v(xsrc.pbias) v(ibias)
.tran 0.1u 2040u

.control
run

* one period each, from edge to edge (positive is charge into the node)
meas tran qcu integ i(vsense) from=400u to=440u
meas tran qcd integ i(vsense) from=440u to=480u
meas tran icl avg i(vsense) from=570u to=610u
meas tran qmu integ i(vce) from=1040u to=1080u
meas tran qmd integ i(vce) from=1080u to=1120u
meas tran qmu_after integ i(vce) from=1520u to=1560u
meas tran qmd_after integ i(vce) from=1920u to=1960u
meas tran vccal_lo find v(ccal) at=400u
meas tran vccal_hi find v(ccal) at=440u

* i(vsense) and i(vce) flow from the node into the source's plus side: charge into
* cal_cap and into the cell
let q_up_cal_pc = qcu * 1e12
let q_dn_cal_pc = -qcd * 1e12
let q_up_meas_pc = qmu * 1e12
let q_dn_meas_pc = -qmd * 1e12
let q_up_after_dn_pc = qmu_after * 1e12
let q_dn_after_up_pc = -qmd_after * 1e12
print q_up_cal_pc q_dn_cal_pc q_up_meas_pc q_dn_meas_pc q_up_after_dn_pc q_dn_after_up_pc

* gain error: the pull-up charge on cal_cap against 0.8 pC
let gain_err_pct = 100 * (q_up_cal_pc / 0.8 - 1)
* Kf as the calibration sees it and as the cell does; their difference reaches the
* estimate as an error proportional to the down count
let kf_cal = q_dn_cal_pc / q_up_cal_pc
let kf_meas = q_dn_meas_pc / q_up_meas_pc
let kf_err_pct = 100 * (kf_cal / kf_meas - 1)
* the pull-up charge on the cell against cal_cap: the scale the estimate carries to the cell
let up_cal_meas_pct = 100 * (q_up_meas_pc / q_up_cal_pc - 1)
print gain_err_pct kf_cal kf_meas kf_err_pct up_cal_meas_pct

* bias recovery: a pulse after eight of the other sign against one in the alternating run
let up_recovery_pct = 100 * (q_up_after_dn_pc / q_up_meas_pc - 1)
let dn_recovery_pct = 100 * (q_dn_after_up_pc / q_dn_meas_pc - 1)
let recovery_pct = max(abs(up_recovery_pct), abs(dn_recovery_pct))
print up_recovery_pct dn_recovery_pct recovery_pct

* leakage into cal_cap with both sources off, and the swing of cal_cap
let leak_cal_pa = icl * 1e12
let ccal_swing_mv = (vccal_hi - vccal_lo) * 1000
print leak_cal_pa ccal_swing_mv
.endc
.end
