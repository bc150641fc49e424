* input_stage: inverter-based differential stage with a split common-mode header
.subckt input_stage VDDA VSS inp inm outp outn

* inverter on inm (RE), drives outp
* PMOS in 0.4 um fingers, the same as its tap below, so the tap ratio holds at every corner
* (in this kit a narrow device runs relatively stronger when fast). At 1 um the fingered
* device sat the rail 15 mV lower at fast; 2 um brings it back, which the PMOS and the tap
* need for drain voltage at 0.6 V.
xpa outp inm rail VDDA sg13_lv_pmos w=5.6u l=2u ng=14
* three long NMOS in series: about 3.5 nA at VGS = VREF (tt), 7.5 um2 of gate for matching
xna1 outp inm sa1 VSS sg13_lv_nmos w=0.25u l=10u ng=1
xna2 sa1 inm sa2 VSS sg13_lv_nmos w=0.25u l=10u ng=1
xna3 sa2 inm VSS VSS sg13_lv_nmos w=0.25u l=10u ng=1

* inverter on inp (VREF), drives outn
xpb outn inp rail VDDA sg13_lv_pmos w=5.6u l=2u ng=14
xnb1 outn inp sb1 VSS sg13_lv_nmos w=0.25u l=10u ng=1
xnb2 sb1 inp sb2 VSS sg13_lv_nmos w=0.25u l=10u ng=1
xnb3 sb2 inp VSS VSS sg13_lv_nmos w=0.25u l=10u ng=1

* split header, common-mode feedback
* Each half is gated by one output, so the pair senses the output common mode with no
* resistor divider. Long and narrow, so the outputs sit about 0.3 V below VDDA and off
* both rails from 0.45 V slow to 0.6 V fast.
xha rail outp VDDA VDDA sg13_lv_pmos w=0.4u l=8u ng=1
xhb rail outn VDDA VDDA sg13_lv_pmos w=0.4u l=8u ng=1

* differential load, trades gain for bandwidth
* One more PMOS finger on each input carries 1/15 of the stage current into mid, and two
* diode-connected NMOS return it to the outputs in equal halves. The header and the NMOS
* carry what they carried before, so the common-mode loop is unchanged. Seen from the
* outputs each diode is its current over Ut, close to a fixed share of the stage gm at any
* corner, supply and temperature, which holds the gain between 21 and 28 dB and the output
* pole above 5 kHz. A load on a fixed gate bias follows the output common mode instead,
* and at slow it lost a factor of e for every 20 mV of VDDA.
xta mid inm rail VDDA sg13_lv_pmos w=0.4u l=2u ng=1
xtb mid inp rail VDDA sg13_lv_pmos w=0.4u l=2u ng=1
* long enough to sit near 2 Ut hot, short enough to leave the taps 58 mV at slow and 0.6 V
xla mid mid outp VSS sg13_lv_nmos w=0.5u l=14u ng=1
xlb mid mid outn VSS sg13_lv_nmos w=0.5u l=14u ng=1

.ends
