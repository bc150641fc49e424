* potentiostat: the analog top, core with its decision flip-flop, level shifters and switch drivers
.subckt potentiostat VDDA VDDH VSS VREF IBIAS CLK RE CE cal_l clk_h dn_h dp_h

xcore VDDA VSS VREF IBIAS dn dp cal calb CE RE outp outn core
xff VDDA VSS CLK outp outn dp dn decision_ff

* VDDA to VDDH
xlsc VDDA VDDH VSS CLK clk_h level_shifter
xlsd VDDA VDDH VSS dn dn_h level_shifter
xlsp VDDA VDDH VSS dp dp_h level_shifter

* switch gate drivers, kit inverters on VDDH
xdrvb calb cal_l VDDH VSS sg13g2_inv_1
xdrv cal calb VDDH VSS sg13g2_inv_1

* estimated wire loads
cwoutp outp VSS 3f
cwoutn outn VSS 3f
cwdn dn VSS 6f
cwdp dp VSS 6f
cwclk CLK VSS 5f
cwcal cal VSS 20f
cwcalb calb VSS 20f
* clk_h, dn_h and dp_h run to the logic's edge
cwclkh clk_h VSS 20f
cwdnh dn_h VSS 20f
cwdph dp_h VSS 20f
.ends
