* Calibration switches, four transmission gates with gates driven from VDDH
.subckt cal_switches VDDA VSS cal calb out ce re inm ccal

* Every signal here sits near 0.2 V, so the NMOS (Vgs about 1 V from VDDH)
* carries the current and the PMOS only completes the gate.
* These switches use minimum length, unlike the rest of the VDDA side. With
* 1.1 V across the oxide, a 0.5 um gate tunnels 0.2 nA to 0.45 nA at ff/60 C,
* which would flow into CE during measurement and into ccal during
* calibration. At 0.13 um it is 3 pA, and the higher threshold of short
* devices also keeps the off leakage at Vgs = -0.2 V in the fA range.

* measure: out to ce, re to inm
xce_n out calb ce VSS sg13_lv_nmos w=0.15u l=0.13u ng=1      $ minimum, Ron about 10 kOhm, 0.2 mV at 20 nA
xce_p out cal ce VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1      $ minimum, little use at 0.2 V
xre_n re calb inm VSS sg13_lv_nmos w=0.15u l=0.13u ng=1      $ minimum, carries no DC current
xre_p re cal inm VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1      $ minimum

* calibrate: out to ccal, ccal to inm
xcal_n out cal ccal VSS sg13_lv_nmos w=0.15u l=0.13u ng=1    $ same as xce_n, so both paths drop alike
xcal_p out calb ccal VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1  $ minimum
xfb_n ccal cal inm VSS sg13_lv_nmos w=0.15u l=0.13u ng=1     $ minimum, carries no DC current
xfb_p ccal calb inm VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1   $ minimum

.ends cal_switches
