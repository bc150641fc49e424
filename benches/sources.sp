* sources: unit charge, pattern dependence, leakage and headroom of the pulsed 20 nA sources
.lib cornerMOSlv.lib mos_tt
.include ../cells/sources.sp

.options method=gear reltol=1e-4

* supplies and bias reference (5 nA with 10 GOhm and 1 pF of source impedance)
vdda vdda 0 {vdd}
iref 0 ibias 5n
rref ibias 0 10g
cref ibias 0 1p

* pulse pattern, one 40 us period per letter, edges at period boundaries
* pnpnpnpn ppnppnnppnnnnpp nnpnnppnnppppnn 00 npnp
vdnl dnl 0 pwl(0 0 39.95u 0 40.05u 1 79.95u 1 80.05u 0 119.95u 0 120.05u 1 159.95u 1 160.05u 0
+ 199.95u 0 200.05u 1 239.95u 1 240.05u 0 279.95u 0 280.05u 1 319.95u 1 320.05u 0 399.95u 0 400.05u 1
+ 439.95u 1 440.05u 0 519.95u 0 520.05u 1 599.95u 1 600.05u 0 679.95u 0 680.05u 1 839.95u 1 840.05u 0
+ 919.95u 0 920.05u 1 999.95u 1 1000.05u 0 1039.95u 0 1040.05u 1 1119.95u 1 1120.05u 0 1199.95u 0
+ 1200.05u 1 1279.95u 1 1280.05u 0 1439.95u 0 1440.05u 1 1519.95u 1 1520.05u 0 1599.95u 0 1600.05u 1
+ 1639.95u 1 1640.05u 0 1679.95u 0 1680.05u 1 1719.95u 1 1720.05u 0)
vdpl dpl 0 pwl(0 1 39.95u 1 40.05u 0 79.95u 0 80.05u 1 119.95u 1 120.05u 0 159.95u 0 160.05u 1
+ 199.95u 1 200.05u 0 239.95u 0 240.05u 1 279.95u 1 280.05u 0 319.95u 0 320.05u 1 399.95u 1 400.05u 0
+ 439.95u 0 440.05u 1 519.95u 1 520.05u 0 599.95u 0 600.05u 1 679.95u 1 680.05u 0 839.95u 0 840.05u 1
+ 919.95u 1 920.05u 0 999.95u 0 1000.05u 1 1039.95u 1 1040.05u 0 1119.95u 0 1120.05u 1 1199.95u 1
+ 1200.05u 0 1279.95u 0 1280.05u 1 1439.95u 1 1440.05u 0 1519.95u 0 1639.95u 0 1640.05u 1 1679.95u 1
+ 1680.05u 0 1719.95u 0 1720.05u 1)

* drivers scale the pattern to VDDA and feed it through 10 kOhm
ednd dnd 0 dnl 0 {vdd}
edpd dpd 0 dpl 0 {vdd}
rdn dnd dn 10k
rdp dpd dp 10k
cdn dn 0 5f
cdp dp 0 5f

* out held near the set point, stepped to 0.15 V and 0.25 V for the headroom periods
vout out 0 pwl(0 0.2 1599.95u 0.2 1600.05u 0.15 1679.95u 0.15 1680.05u 0.25)

xdut vdda 0 ibias dn dp out sources

.save i(vout) i(vdda) v(vdda) v(ibias) v(dn) v(dp)
.tran 0.1u 1760u

.control
run

* charge per period from the out source (positive is charge into out)
meas tran qn1 integ i(vout) from=400u to=440u
meas tran qn2 integ i(vout) from=520u to=600u
meas tran qn4 integ i(vout) from=680u to=840u
meas tran qp1 integ i(vout) from=1000u to=1040u
meas tran qp2 integ i(vout) from=1120u to=1200u
meas tran qp4 integ i(vout) from=1280u to=1440u
meas tran idn avg i(vout) from=760u to=800u
meas tran iup avg i(vout) from=1360u to=1400u
meas tran ileak avg i(vout) from=1560u to=1600u
meas tran idn15 avg i(vout) from=1620u to=1640u
meas tran iup15 avg i(vout) from=1660u to=1680u
meas tran idn25 avg i(vout) from=1700u to=1720u
meas tran iup25 avg i(vout) from=1740u to=1760u
meas tran ivdda avg i(vdda) from=80u to=320u
meas tran vbias avg v(ibias) from=760u to=800u
meas tran vsupply avg v(vdda) from=80u to=320u

* unit charge, alone and within runs of 2 and 4
let dn1 = -qn1
let dn2 = -qn2 / 2
let dn4 = -qn4 / 4
let up1 = qp1
let up2 = qp2 / 2
let up4 = qp4 / 4
let q_dn_pc = dn1 * 1e12
let q_up_pc = up1 * 1e12
let q_dn_run2_pc = dn2 * 1e12
let q_dn_run4_pc = dn4 * 1e12
let q_up_run2_pc = up2 * 1e12
let q_up_run4_pc = up4 * 1e12

* pattern dependence, spread of the unit charge over its mean
let dn_mean = (dn1 + dn2 + dn4) / 3
let up_mean = (up1 + up2 + up4) / 3
let dn_spread = 100 * (max(max(dn1, dn2), dn4) - min(min(dn1, dn2), dn4)) / dn_mean
let up_spread = 100 * (max(max(up1, up2), up4) - min(min(up1, up2), up4)) / up_mean
let pattern_pct = max(dn_spread, up_spread)

* currents, leakage and power
let i_dn_na = -idn * 1e9
let i_up_na = iup * 1e9
let leak_pa = ileak * 1e12
let power_nw = -ivdda * vsupply * 1e9
let vbias_v = vbias

* headroom, out at 0.15 V and 0.25 V
let i_dn_015_na = -idn15 * 1e9
let i_up_015_na = iup15 * 1e9
let i_dn_025_na = -idn25 * 1e9
let i_up_025_na = iup25 * 1e9

* junction areas must come from w and ng (as = 0 in the cell)
let sink_out_as_um2 = @n.xdut.xsink_out.nsg13_lv_nmos[as] * 1e12
let source1_ad_um2 = @n.xdut.xsource1.nsg13_lv_pmos[ad] * 1e12

print i_dn_na i_up_na q_dn_pc q_up_pc q_dn_run2_pc q_dn_run4_pc q_up_run2_pc q_up_run4_pc
print pattern_pct dn_spread up_spread leak_pa power_nw vbias_v
print i_dn_015_na i_up_015_na i_dn_025_na i_up_025_na
print sink_out_as_um2 source1_ad_um2
.endc
.end
