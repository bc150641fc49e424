* decision_ff: sense-amplifier flip-flop, decision on clk rise, retimed on clk fall

.subckt decision_ff vdda vss clk inp inn dp dn

* clock phases
* The sense amplifier runs on clkdb, two inverters after clkb, so that the retiming
* latch is already closed when a fast decision reaches the SR latch.
xclkbn clkb clk vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1       $ minimum, ns edges are plenty
xclkbp clkb clk vdda vdda sg13_lv_pmos w=0.3u l=0.5u ng=1      $ pmos is ten times weaker than nmos at 0.45 V
xclkdn clkd clkb vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1
xclkdp clkd clkb vdda vdda sg13_lv_pmos w=0.3u l=0.5u ng=1
xclken clkdb clkd vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1
xclkep clkdb clkd vdda vdda sg13_lv_pmos w=0.3u l=0.5u ng=1

* sense amplifier, pmos input
* The input stage holds its outputs about 0.33 V below VDDA (0.12 V at slow). There a
* pmos pair sees 0.3 V of gate drive and an nmos pair 0.12 V: at slow and 1 mV an nmos
* pair took 5.3 us to decide, and its late regeneration ended whole-circuit runs.
xtail tail clkdb vdda vdda sg13_lv_pmos w=2u l=0.5u ng=1       $ well above the pair current, keeps tail near vdda
xin1 x1 inp tail vdda sg13_lv_pmos w=2u l=0.5u ng=1            $ WL = 1 um2
xin2 x2 inn tail vdda sg13_lv_pmos w=2u l=0.5u ng=1            $ matched to xin1
xcp1 o1 o2 x1 vdda sg13_lv_pmos w=0.6u l=0.5u ng=1             $ regeneration
xcp2 o2 o1 x2 vdda sg13_lv_pmos w=0.6u l=0.5u ng=1             $ matched to xcp1
xcn1 o1 o2 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1            $ holds the low side
xcn2 o2 o1 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1            $ matched to xcn1
xro1 o1 clkdb vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1         $ reset has half a period
xro2 o2 clkdb vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1         $ matched to xro1
xrx1 x1 clkdb vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1         $ clears x1 memory between decisions
xrx2 x2 clkdb vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1         $ matched to xrx1

* sense amplifier buffers
* The SR latch must not load o1 and o2 directly: its input capacitance depends on
* its state, which acts as a hysteresis of tens of mV.
xb1n rstb o1 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1          $ minimum, identical load on o1 and o2
xb1p rstb o1 vdda vdda sg13_lv_pmos w=0.3u l=0.5u ng=1
xb2n setb o2 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1          $ matched to the reset buffer
xb2p setb o2 vdda vdda sg13_lv_pmos w=0.3u l=0.5u ng=1

* SR latch, nand, set when inp is above inn
xs1 q setb vdda vdda sg13_lv_pmos w=0.6u l=0.5u ng=1           $ parallel pmos, four times the nmos width
xs2 q qb vdda vdda sg13_lv_pmos w=0.6u l=0.5u ng=1
xs3 q setb s1 vss sg13_lv_nmos w=0.3u l=0.5u ng=1              $ stacked nmos
xs4 s1 qb vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
xr1 qb rstb vdda vdda sg13_lv_pmos w=0.6u l=0.5u ng=1
xr2 qb q vdda vdda sg13_lv_pmos w=0.6u l=0.5u ng=1
xr3 qb rstb r1 vss sg13_lv_nmos w=0.3u l=0.5u ng=1
xr4 r1 q vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1

* retiming latch, loaded while clk is low
* Ratioed on purpose: the nmos stacks are about ten times stronger than the
* keeper pmos at every corner, and the latch then needs one clock phase only.
xk1 rb r vdda vdda sg13_lv_pmos w=0.15u l=1u ng=1              $ weak keeper, long to lose the fight
xk2 rb r vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1
xk3 r rb vdda vdda sg13_lv_pmos w=0.15u l=1u ng=1              $ matched to xk1
xk4 r rb vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1
xw1 rb q w1 vss sg13_lv_nmos w=0.5u l=0.5u ng=1                $ write stack, ratio against xk1
xw2 w1 clkb vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1
xw3 r qb w2 vss sg13_lv_nmos w=0.5u l=0.5u ng=1                $ matched to xw1
xw4 w2 clkb vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1

* output drivers
xdpn dp rb vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1             $ drives sources switch and level shifter
xdpp dp rb vdda vdda sg13_lv_pmos w=0.6u l=0.5u ng=1
xdnn dn r vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1              $ matched to the dp driver
xdnp dn r vdda vdda sg13_lv_pmos w=0.6u l=0.5u ng=1

* estimated wire loads
cw1 clkb vss 1f
cw2 clkd vss 1f
cw18 clkdb vss 2f
cw3 tail vss 1f
cw4 x1 vss 1f
cw5 x2 vss 1f
cw6 o1 vss 1f
cw7 o2 vss 1f
cw8 q vss 1f
cw16 setb vss 1f
cw17 rstb vss 1f
cw9 qb vss 1f
cw10 r vss 1f
cw11 rb vss 1f
cw12 s1 vss 0.5f
cw13 r1 vss 0.5f
cw14 w1 vss 0.5f
cw15 w2 vss 0.5f
.ends decision_ff
