* input_stage: inverter-based differential stage with a split common-mode header
.subckt input_stage VDDA VSS inp inm outp outn

* inverter on inm (RE), drives outp
* wide PMOS: carries the NMOS current at VSG near 0.15 V, so the rail stays below 0.45 V
xpa outp inm rail VDDA sg13_lv_pmos w=6u l=1u ng=1
* three long NMOS in series: about 3.5 nA at VGS = VREF (tt), 7.5 um2 of gate for matching
xna1 outp inm sa1 VSS sg13_lv_nmos w=0.25u l=10u ng=1
xna2 sa1 inm sa2 VSS sg13_lv_nmos w=0.25u l=10u ng=1
xna3 sa2 inm VSS VSS sg13_lv_nmos w=0.25u l=10u ng=1

* inverter on inp (VREF), drives outn
xpb outn inp rail VDDA sg13_lv_pmos w=6u l=1u ng=1
xnb1 outn inp sb1 VSS sg13_lv_nmos w=0.25u l=10u ng=1
xnb2 sb1 inp sb2 VSS sg13_lv_nmos w=0.25u l=10u ng=1
xnb3 sb2 inp VSS VSS sg13_lv_nmos w=0.25u l=10u ng=1

* split header, common-mode feedback
* Each half is gated by one output, so the pair senses the output common mode with no
* resistor divider. Long and narrow so it drops about VDDA/2, which keeps the outputs
* off both rails from 0.45 V slow to 0.6 V fast.
xha rail outp VDDA VDDA sg13_lv_pmos w=0.4u l=8u ng=1
xhb rail outn VDDA VDDA sg13_lv_pmos w=0.4u l=8u ng=1

* estimated wire loads
crail rail VSS 3f
cwp outp VSS 4f
cwn outn VSS 4f
csa1 sa1 VSS 0.5f
csa2 sa2 VSS 0.5f
csb1 sb1 VSS 0.5f
csb2 sb2 VSS 0.5f
.ends
