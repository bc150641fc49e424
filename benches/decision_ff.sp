decision_ff: resolution, pulse-edge timing, kickback and power
.lib cornerMOSlv.lib mos_tt
.include ../cells/decision_ff.sp
.include ../cells/level_shifter.sp

* the input stage holds its outputs about 0.33 V below VDDA
.param cm = {vdd-0.33}
.param od = 1m
.param polarity = 1
.param tsample = 340u
.options method=gear reltol=1e-4

* supplies
vdda vdda 0 {vdd}
vddh vddh 0 {vddh}

* clock, test pattern: one decision against the test sign, a pause while the inputs settle,
* then the test decision
.param a1 = 1
.param a2 = 0
vclk1 clksrc clkmid pwl(0 0 5u 0 5.1u {a1*vdd} 25u {a1*vdd} 25.1u 0 {tsample} 0 {tsample+0.1u} {a1*vdd}
+ {tsample+20u} {a1*vdd} {tsample+20.1u} 0 {tsample+40u} 0 {tsample+40.1u} {a1*vdd} {tsample+60u} {a1*vdd}
+ {tsample+60.1u} 0)

* clock, steady pattern: ten periods at 25 kHz, then low
vclk2 clkmid 0 pwl(0 0 5u 0 5.1u {a2*vdd} 25u {a2*vdd} 25.1u 0 45u 0 45.1u {a2*vdd} 65u {a2*vdd}
+ 65.1u 0 85u 0 85.1u {a2*vdd} 105u {a2*vdd} 105.1u 0 125u 0 125.1u {a2*vdd} 145u {a2*vdd} 145.1u 0
+ 165u 0 165.1u {a2*vdd} 185u {a2*vdd} 185.1u 0 205u 0 205.1u {a2*vdd} 225u {a2*vdd} 225.1u 0 245u 0
+ 245.1u {a2*vdd} 265u {a2*vdd} 265.1u 0 285u 0 285.1u {a2*vdd} 305u {a2*vdd} 305.1u 0 325u 0 325.1u
+ {a2*vdd} 345u {a2*vdd} 345.1u 0 365u 0 365.1u {a2*vdd} 385u {a2*vdd} 385.1u 0)
rclk clksrc clk 1k

* inputs: 1 GOhm and 30 fF, the input stage's output impedance
* The square wave toggles just after each clk fall, so decisions alternate as in the limit cycle.
.param a3 = 0
vinp inpsq 0 pwl(0 {cm-polarity*0.01} 30u {cm-polarity*0.01} 30.1u {cm+polarity*od/2})
vinn innsq 0 pwl(0 {cm+polarity*0.01} 30u {cm+polarity*0.01} 30.1u {cm-polarity*od/2})
vsqp inpsrc inpsq pulse({-a3} {a3} 25.5u 100n 100n 39.9u 80u)
vsqn innsrc innsq pulse({a3} {-a3} 25.5u 100n 100n 39.9u 80u)
rinp inpsrc inp 1g
rinn innsrc inn 1g
cinp inp 0 30f
cinn inn 0 30f

xdut vdda 0 clk inp inn dp dn decision_ff

* loads: a level shifter and a source switch gate on each output, one shifter on clk
xlsp vdda vddh 0 dp dph level_shifter
xlsn vdda vddh 0 dn dnh level_shifter
xlsc vdda vddh 0 clk clkh level_shifter
xswp swp dp swp vdda sg13_lv_pmos w=1u l=1u ng=1
xswn swn dn swn 0 sg13_lv_nmos w=1u l=1u ng=1
cdp dp 0 2f
cdn dn 0 2f
cph dph 0 5f
cnh dnh 0 5f
cch clkh 0 5f

.control
save clk inp inn inpsrc dp dn xdut.o1 xdut.o2 vdda vddh vdda#branch vddh#branch

* resolution and edge timing at both signs
let results = vector(6)
let codes = 0
let worst_decide = 0
let edges = vector(6)
let ods = ( 1e-3, 1e-4, 3e-3 )
let ok = 1
let k = 0
foreach s 1 -1
  foreach o 1m 0.1m 3m
    alterparam polarity = $s
    alterparam od = $o
    reset
    tran 20n 400u
    let vhalf = 0.5 * v(vdda)[0]
    let split = abs(v(xdut.o1) - v(xdut.o2)) - vhalf
    meas tran trise when v(clk) = vhalf rise = 2
    meas tran tdec when split = 0 rise = 2
    meas tran tfall when v(clk) = vhalf fall = 2
    if $s > 0
      meas tran tedge when v(dp) = vhalf rise = 1 td = 350u
      meas tran dfinal find v(dp) at = 375u
    else
      meas tran tedge when v(dn) = vhalf rise = 1 td = 350u
      meas tran dfinal find v(dn) at = 375u
    end
    let decide_us = (tdec - trise) * 1e6
    let edge_us = (tedge - tfall) * 1e6
    echo "case polarity=$s od=$o decide_us = $&decide_us edge_after_fall_us = $&edge_us"
    if dfinal < vhalf
      let ok = 0
    end
    if $o = 1m
      if decide_us > worst_decide
        let worst_decide = decide_us
      end
    end
    let edges[k] = edge_us
    let k = k + 1
  end
end
* edges order: od 1m 0.1m 3m, first positive then negative
let shift_pos = abs(edges[1] - edges[2])
let shift_neg = abs(edges[4] - edges[5])
let edge_shift = shift_pos
if shift_neg > shift_pos
  let edge_shift = shift_neg
end
echo "resolve_ok = $&ok"
echo "t_decide_us = $&worst_decide"
echo "edge_shift_us = $&edge_shift"

* kickback, steady clock and constant +1 mV, then the clock stops low
alterparam a1 = 0
alterparam a2 = 1
alterparam polarity = 1
alterparam od = 1m
reset
tran 20n 600u
let vhalf = 0.5 * v(vdda)[0]
let dev_p = abs(v(inp) - v(inpsrc))
let dev_d = abs(v(inp) - v(inn) - 1m)
meas tran kick_cm max dev_p from = 165u to = 285u
meas tran kick_diff max dev_d from = 165u to = 285u
meas tran at_sample find dev_d at = 284.9u
let kick_cm_mv = kick_cm * 1e3
let kick_diff_mv = kick_diff * 1e3
let kick_at_sample_mv = at_sample * 1e3
echo "kick_cm_mv = $&kick_cm_mv"
echo "kick_diff_mv = $&kick_diff_mv"
echo "kick_at_sample_mv = $&kick_at_sample_mv"
meas tran kick_last max dev_p from = 385u to = 600u
let decay = dev_p - 0.1 * kick_last
meas tran tdecay when decay = 0 fall = last
let kick_decay_us = tdecay * 1e6 - 385.05
echo "kick_decay_us = $&kick_decay_us"

* junction areas come from the kit subcircuit (as=0 in the cell)
let as_in = @n.xdut.xin1.nsg13_lv_pmos[as]
let ad_in = @n.xdut.xin1.nsg13_lv_pmos[ad]
echo "xin1 junction areas as $&as_in ad $&ad_in m2"

* power, decisions alternating every period
alterparam a3 = 0.03
alterparam polarity = 0
alterparam od = 0
reset
tran 20n 340u
meas tran ivdda avg i(vdda) from = 165u to = 325u
meas tran ivddh avg i(vddh) from = 165u to = 325u
meas tran dp1 find v(dp) at = 204u
meas tran dp2 find v(dp) at = 244u
meas tran dp3 find v(dp) at = 284u
meas tran dp4 find v(dp) at = 324u
let toggles = (abs(dp1 - dp2) + abs(dp2 - dp3) + abs(dp3 - dp4)) / (3 * v(vdda)[0])
let power_nw = -ivdda * v(vdda)[0] * 1e9
let power_vddh_nw = -ivddh * v(vddh)[0] * 1e9
echo "alternating = $&toggles"
echo "power_nw = $&power_nw"
echo "power_vddh_nw = $&power_vddh_nw"
.endc
.end
