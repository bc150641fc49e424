* cal_switches: on drop, off leakage, injected charge per cal toggle, and the cal_cap value
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../cells/cal_switches.sp
.include ../cells/cal_cap.sp

.options method=gear reltol=1e-4

* supplies
vdda vdda 0 {vdd}
vddh vddh 0 {vddh}
vlo lo 0 0
vhi hi 0 {vddh}

* static gate levels for the DC copies
* measure mode: cal low, calb high; calibrate mode: the other way round

* on drop: 20 nA into out, the far side held at 0.2 V
idropm 0 outdm 20n
vcedm cedm 0 0.2
vredm redm 0 0.2
xdropm vdda 0 lo hi outdm cedm redm inmdm ccaldm cal_switches
ccaldm ccaldm 0 1p
idropc 0 outdc 20n
vccdc ccaldc 0 0.2
xdropc vdda 0 hi lo outdc cedc redc inmdc ccaldc cal_switches
rcedc cedc 0 1g
rredc redc 0 1g

* off leakage, measure mode: ccal held 40 mV off the 0.2 V cell
vcelm ce_lm 0 0.2
vrelm re_lm 0 0.2
vcclm cc_lm 0 0.16
xleakml vdda 0 lo hi out_lm ce_lm re_lm inm_lm cc_lm cal_switches
vcehm ce_hm 0 0.2
vrehm re_hm 0 0.2
vcchm cc_hm 0 0.24
xleakmh vdda 0 lo hi out_hm ce_hm re_hm inm_hm cc_hm cal_switches

* off leakage, calibrate mode: ce and re held 40 mV off ccal
vcclc cc_lc 0 0.2
vcelc ce_lc 0 0.16
vrelc re_lc 0 0.16
xleakcl vdda 0 hi lo out_lc ce_lc re_lc inm_lc cc_lc cal_switches
vcchc cc_hc 0 0.2
vcehc ce_hc 0 0.24
vrehc re_hc 0 0.24
xleakch vdda 0 hi lo out_hc ce_hc re_hc inm_hc cc_hc cal_switches

* injected charge: cal toggles through two kit-sized inverters on VDDH
vcall call 0 pwl(0 0 20u 0 20.1u {vddh} 60u {vddh} 60.1u 0)
rcall call call_r 10k
xinvbn calb call_r 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1
xinvbp calb call_r vddh vddh sg13_lv_pmos w=1.12u l=0.13u ng=1
xinvn cal calb 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1
xinvp cal calb vddh vddh sg13_lv_pmos w=1.12u l=0.13u ng=1
ccal cal 0 20f
ccalb calb 0 20f
xinj vdda 0 cal calb out ce re inm ccal cal_switches
xcap 0 ccal cal_cap
* out: sources output and wire; inm: input stage gate and wire
cout out 0 20f
cinm inm 0 30f
cwccal ccal 0 15f
* ce and re: the cell, 0.2 V behind 10 kOhm and its double layer
vcell cell 0 0.2
rce ce cellce 10k
cce cellce 0 100p
vcece cellce cell 0
rre re cellre 10k
cre cellre 0 100p
vcere cellre cell 0

* cal_cap on its own: 20 nA for 40 us from 0.2 V
xcapm 0 cm cal_cap
icapm 0 cm pwl(0 0 10u 0 10.01u 20n 50u 20n 50.01u 0)

.ic v(ccal)=0.2 v(out)=0.2 v(inm)=0.2 v(cm)=0.2

.save v(outdm) v(cedm) v(outdc) v(ccaldc) v(ccal) v(cm)
+ i(vcclm) i(vcchm) i(vcelc) i(vrelc) i(vcehc) i(vrehc) i(vcelm) i(vrelm)
.tran 20n 100u

.control
run

* on drop at 20 nA, both paths
meas tran vdm avg v(outdm) from=80u to=100u
meas tran vdc avg v(outdc) from=80u to=100u
let drop_measure_mv = (vdm - 0.2) * 1e3
let drop_cal_mv = (vdc - 0.2) * 1e3
let drop_mv = max(abs(drop_measure_mv), abs(drop_cal_mv))

* off leakage into ccal (measure mode) and into ce and re (calibrate mode)
meas tran il1 avg i(vcclm) from=80u to=100u
meas tran il2 avg i(vcchm) from=80u to=100u
meas tran il3 avg i(vcelc) from=80u to=100u
meas tran il4 avg i(vrelc) from=80u to=100u
meas tran il5 avg i(vcehc) from=80u to=100u
meas tran il6 avg i(vrehc) from=80u to=100u
let leak_ccal_pa = max(abs(il1), abs(il2)) * 1e12
let leak_ce_pa = max(abs(il3), abs(il5)) * 1e12
let leak_re_pa = max(abs(il4), abs(il6)) * 1e12
let leak_pa = max(leak_ccal_pa, max(leak_ce_pa, leak_re_pa))

* current through the closed measure switches into ce and re, mostly gate tunnelling
meas tran io1 avg i(vcelm) from=80u to=100u
meas tran io2 avg i(vrelm) from=80u to=100u
let on_leak_pa = max(abs(io1), abs(io2)) * 1e12

* ccal drift while calibrating with the loop idle, from the same source
meas tran vd1 find v(ccal) at=30u
meas tran vd2 find v(ccal) at=59u
let ccal_drift_pa = (vd2 - vd1) * 20e-12 / 29e-6 * 1e12

* injected charge into ccal, from its step across each cal edge (1 us either side)
meas tran vc0 find v(ccal) at=19u
meas tran vc1 find v(ccal) at=59u
meas tran vc2 find v(ccal) at=99u
meas tran vc1a find v(ccal) at=21u
meas tran vc2a find v(ccal) at=61u
let qinj_on_fc = (vc1a - vc0) * 20e-12 * 1e15
let qinj_off_fc = (vc2a - vc1) * 20e-12 * 1e15
let qinj_fc = max(abs(qinj_on_fc), abs(qinj_off_fc))

* cal_cap from its ramp
meas tran vm0 find v(cm) at=9u
meas tran vm1 find v(cm) at=51u
let ccal_pf = 20e-9 * 40e-6 / (vm1 - vm0) * 1e12

print drop_mv drop_measure_mv drop_cal_mv
print leak_pa leak_ccal_pa leak_ce_pa leak_re_pa on_leak_pa ccal_drift_pa
print qinj_fc qinj_on_fc qinj_off_fc ccal_pf
.endc
.end
