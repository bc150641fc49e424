* level_shifter: VDDA to VDDH, cross-coupled, no static current

.subckt level_shifter vdda vddh vss in out

* input complement
xinvn inb in vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1          $ minimum
xinvp inb in vdda vdda sg13_lv_pmos w=0.3u l=0.5u ng=1         $ pmos is ten times weaker than nmos at 0.45 V

* pull-downs, gates at VDDA level
* Two devices in series: the stack cuts the off-state leakage at 1.32 V about four times
* and costs only a tenth of the drive, since the threshold falls with length.
xpd1 xb in s1 vss sg13_lv_nmos w=1u l=0.5u ng=1              $ stack about 3 uA at 0.45 V slow, five times xpu1
xpd2 s1 in vss vss sg13_lv_nmos w=1u l=0.5u ng=1
xpd3 x inb s2 vss sg13_lv_nmos w=1u l=0.5u ng=1               $ matched to xpd1
xpd4 s2 inb vss vss sg13_lv_nmos w=1u l=0.5u ng=1

* pull-ups, cross-coupled
* Long and narrow so that a VDDA-level nmos wins at slow and at 1.32 V.
xpu1 xb x vddh vddh sg13_lv_pmos w=0.15u l=10u ng=1            $ about 0.7 uA at 1.32 V, any corner
xpu2 x xb vddh vddh sg13_lv_pmos w=0.15u l=10u ng=1            $ matched to xpu1

* output inverter on the VDDH side
xon out xb vss vss sg13_lv_nmos w=0.15u l=1u ng=1             $ long, limits crowbar while xb rises slowly
xop out xb vddh vddh sg13_lv_pmos w=0.3u l=1u ng=1

* estimated wire loads
cw1 inb vss 1f
cw2 x vss 1f
cw3 xb vss 1f
cw4 s1 vss 0.5f
cw5 s2 vss 0.5f
.ends level_shifter
