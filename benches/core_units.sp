* core_units: pull-down and pull-up unit currents through the measure switch into CE
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../cells/core.sp
.include ../cells/input_stage.sp
.include ../cells/sources.sp
.include ../cells/cal_switches.sp
.include ../cells/cal_cap.sp

.options method=gear reltol=1e-4

* supplies ramp from 0
* The operating point of the extracted core does not converge (the kit's MOS model goes to
* NaN in its first Newton steps), so we start from 0 and hold ibias near its level at first.
vdda vdda 0 pwl(0 0 2u {vdd})
vddh vddh 0 pwl(0 0 2u {vddh})
.ic v(ibias)=0.2

* set point and bias reference, each through a source impedance
vref vref_s 0 0.2
rref vref_s vref 10k
cref vref 0 10p
ibias 0 ibias 5n
rbias ibias 0 200G
cbias ibias 0 2p

* measure mode: cal low, calb high, from kit inverters on VDDH
vcal cal_s 0 0
vcalb calb_s 0 pwl(0 0 2u {vddh})
rcal cal_s cal 2k
rcalb calb_s calb 2k

* the cell, its double layer held at the set point over these few pulses
vcell sol 0 0.2
rsol ce sol 2k
rre sol re 10k

* pulses from the retiming latch on VDDA: idle while ibias settles (its time constant is
* about 40 us), two down periods, one idle period, two up periods
vdnl dnl 0 pwl(0 0 299.95u 0 300.05u 1 379.95u 1 380.05u 0)
vdpl dpl 0 pwl(0 0 419.95u 0 420.05u 1 499.95u 1 500.05u 0)
ednd dnd 0 dnl 0 {vdd}
edpd dpd 0 dpl 0 {vdd}
rdn dnd dn 10k
rdp dpd dp 10k
cdn dn 0 5f
cdp dp 0 5f

* decision_ff inputs
cloadp outp 0 10f
cloadn outn 0 10f

xdut vdda 0 vref ibias dn dp cal calb ce re outp outn core

.save i(vcell) v(ibias) v(ce) v(outp) v(outn)
.tran 0.1u 500u uic

.control
run

* steady current in the second period of each run, clear of its edges (positive is charge into the cell)
meas tran idn avg i(vcell) from=345u to=375u
meas tran iup avg i(vcell) from=465u to=495u
let i_dn_na = -idn * 1e9
let i_up_na = iup * 1e9
let unit_err_pct = 100 * max(abs(i_dn_na / 20 - 1), abs(i_up_na / 20 - 1))
print i_dn_na i_up_na unit_err_pct
.endc
.end
