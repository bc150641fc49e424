* Pulsed 20 nA pull-down and pull-up sources, mirrored from IBIAS
.subckt sources VDDA VSS ibias dn dp out

* NMOS units are eight 1u x 10u devices in series (80 um long). A single
* 10 um device loses up to 15 % to DIBL at ff/60 C, because IBIAS sits at
* only 0.15 V there. The reference and the PMOS feed each sit under a wide
* cascode on ibias, so their long stacks see about the same drain voltage as
* the sink copies do behind their switch.

* reference
xref_cas ibias ibias ref VSS sg13_lv_nmos w=10u l=1u ng=1           $ wide: small Vgs, sets ref near the sink drain level
xref_1 ref ibias ref_1 VSS sg13_lv_nmos w=1u l=10u ng=1            $ unit stack, 5 nA
xref_2 ref_1 ibias ref_2 VSS sg13_lv_nmos w=1u l=10u ng=1          $ unit stack
xref_3 ref_2 ibias ref_3 VSS sg13_lv_nmos w=1u l=10u ng=1          $ unit stack
xref_4 ref_3 ibias ref_4 VSS sg13_lv_nmos w=1u l=10u ng=1          $ unit stack
xref_5 ref_4 ibias ref_5 VSS sg13_lv_nmos w=1u l=10u ng=1          $ unit stack
xref_6 ref_5 ibias ref_6 VSS sg13_lv_nmos w=1u l=10u ng=1          $ unit stack
xref_7 ref_6 ibias ref_7 VSS sg13_lv_nmos w=1u l=10u ng=1          $ unit stack
xref_8 ref_7 ibias VSS VSS sg13_lv_nmos w=1u l=10u ng=1            $ unit stack

* sink copies
xsink1_1 sink ibias sink1_1 VSS sg13_lv_nmos w=1u l=10u ng=1       $ unit stack
xsink1_2 sink1_1 ibias sink1_2 VSS sg13_lv_nmos w=1u l=10u ng=1    $ unit stack
xsink1_3 sink1_2 ibias sink1_3 VSS sg13_lv_nmos w=1u l=10u ng=1    $ unit stack
xsink1_4 sink1_3 ibias sink1_4 VSS sg13_lv_nmos w=1u l=10u ng=1    $ unit stack
xsink1_5 sink1_4 ibias sink1_5 VSS sg13_lv_nmos w=1u l=10u ng=1    $ unit stack
xsink1_6 sink1_5 ibias sink1_6 VSS sg13_lv_nmos w=1u l=10u ng=1    $ unit stack
xsink1_7 sink1_6 ibias sink1_7 VSS sg13_lv_nmos w=1u l=10u ng=1    $ unit stack
xsink1_8 sink1_7 ibias VSS VSS sg13_lv_nmos w=1u l=10u ng=1        $ unit stack
xsink2_1 sink ibias sink2_1 VSS sg13_lv_nmos w=1u l=10u ng=1       $ unit stack
xsink2_2 sink2_1 ibias sink2_2 VSS sg13_lv_nmos w=1u l=10u ng=1    $ unit stack
xsink2_3 sink2_2 ibias sink2_3 VSS sg13_lv_nmos w=1u l=10u ng=1    $ unit stack
xsink2_4 sink2_3 ibias sink2_4 VSS sg13_lv_nmos w=1u l=10u ng=1    $ unit stack
xsink2_5 sink2_4 ibias sink2_5 VSS sg13_lv_nmos w=1u l=10u ng=1    $ unit stack
xsink2_6 sink2_5 ibias sink2_6 VSS sg13_lv_nmos w=1u l=10u ng=1    $ unit stack
xsink2_7 sink2_6 ibias sink2_7 VSS sg13_lv_nmos w=1u l=10u ng=1    $ unit stack
xsink2_8 sink2_7 ibias VSS VSS sg13_lv_nmos w=1u l=10u ng=1        $ unit stack
xsink3_1 sink ibias sink3_1 VSS sg13_lv_nmos w=1u l=10u ng=1       $ unit stack
xsink3_2 sink3_1 ibias sink3_2 VSS sg13_lv_nmos w=1u l=10u ng=1    $ unit stack
xsink3_3 sink3_2 ibias sink3_3 VSS sg13_lv_nmos w=1u l=10u ng=1    $ unit stack
xsink3_4 sink3_3 ibias sink3_4 VSS sg13_lv_nmos w=1u l=10u ng=1    $ unit stack
xsink3_5 sink3_4 ibias sink3_5 VSS sg13_lv_nmos w=1u l=10u ng=1    $ unit stack
xsink3_6 sink3_5 ibias sink3_6 VSS sg13_lv_nmos w=1u l=10u ng=1    $ unit stack
xsink3_7 sink3_6 ibias sink3_7 VSS sg13_lv_nmos w=1u l=10u ng=1    $ unit stack
xsink3_8 sink3_7 ibias VSS VSS sg13_lv_nmos w=1u l=10u ng=1        $ unit stack
xsink4_1 sink ibias sink4_1 VSS sg13_lv_nmos w=1u l=10u ng=1       $ unit stack
xsink4_2 sink4_1 ibias sink4_2 VSS sg13_lv_nmos w=1u l=10u ng=1    $ unit stack
xsink4_3 sink4_2 ibias sink4_3 VSS sg13_lv_nmos w=1u l=10u ng=1    $ unit stack
xsink4_4 sink4_3 ibias sink4_4 VSS sg13_lv_nmos w=1u l=10u ng=1    $ unit stack
xsink4_5 sink4_4 ibias sink4_5 VSS sg13_lv_nmos w=1u l=10u ng=1    $ unit stack
xsink4_6 sink4_5 ibias sink4_6 VSS sg13_lv_nmos w=1u l=10u ng=1    $ unit stack
xsink4_7 sink4_6 ibias sink4_7 VSS sg13_lv_nmos w=1u l=10u ng=1    $ unit stack
xsink4_8 sink4_7 ibias VSS VSS sg13_lv_nmos w=1u l=10u ng=1        $ unit stack

* PMOS bias feed
xfeed_cas pbias ibias feed VSS sg13_lv_nmos w=10u l=1u ng=1        $ same as xref_cas, so the feed stack sees the drain voltage of the ref stack
xfeed_1 feed ibias feed_1 VSS sg13_lv_nmos w=1u l=10u ng=1         $ unit stack
xfeed_2 feed_1 ibias feed_2 VSS sg13_lv_nmos w=1u l=10u ng=1       $ unit stack
xfeed_3 feed_2 ibias feed_3 VSS sg13_lv_nmos w=1u l=10u ng=1       $ unit stack
xfeed_4 feed_3 ibias feed_4 VSS sg13_lv_nmos w=1u l=10u ng=1       $ unit stack
xfeed_5 feed_4 ibias feed_5 VSS sg13_lv_nmos w=1u l=10u ng=1       $ unit stack
xfeed_6 feed_5 ibias feed_6 VSS sg13_lv_nmos w=1u l=10u ng=1       $ unit stack
xfeed_7 feed_6 ibias feed_7 VSS sg13_lv_nmos w=1u l=10u ng=1       $ unit stack
xfeed_8 feed_7 ibias VSS VSS sg13_lv_nmos w=1u l=10u ng=1          $ unit stack

* PMOS diode and source copies
* W/L = 2 keeps Vsg near 0.3 V at ss/0 C, so the feed keeps 0.15 V at
* VDDA = 0.45 V. The units stay narrow because their drains swing on every
* pulse and each fF there adds pattern dependence.
xpdiode pbias pbias VDDA VDDA sg13_lv_pmos w=2u l=1u ng=1          $ unit, 5 nA
xsource1 source pbias VDDA VDDA sg13_lv_pmos w=2u l=1u ng=1        $ unit
xsource2 source pbias VDDA VDDA sg13_lv_pmos w=2u l=1u ng=1        $ unit
xsource3 source pbias VDDA VDDA sg13_lv_pmos w=2u l=1u ng=1        $ unit
xsource4 source pbias VDDA VDDA sg13_lv_pmos w=2u l=1u ng=1        $ unit

* pull-down steering
* The copies never stop. Between pulses their current comes from VDDA, so
* the sink node moves by tens of mV instead of falling to VSS. Cutting the
* copies off would kick ibias by about 10 mV at every edge (10 % pattern
* dependence).
xsink_out sink dn out VSS sg13_lv_nmos w=1u l=1u ng=1              $ 20 nA at Vgs 0.26 V (ss), off at Vgs -0.2 V
xsink_idle sink dnb VDDA VSS sg13_lv_nmos w=0.3u l=5u ng=1         $ weak: parks sink near 0.26 V at tt
xdn_invp dnb dn VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u ng=1          $ minimum
xdn_invn dnb dn VSS VSS sg13_lv_nmos w=0.15u l=2u ng=1             $ long: ff leakage

* pull-up steering
* Between pulses the copies discharge into xsource_idle, whose well sits on
* its source so that it parks node source near 0.26 V at tt and 0.33 V at ss.
* An NMOS with VSS as its source leaks 1 nA at ff/60 C here, so a PMOS blocks
* the idle path. xsource_out must pass 20 nA with out at 0.24 V at the end of
* an up pulse on cal_cap at ss, which sets its size.
xsource_out source dp out VSS sg13_lv_nmos w=4u l=2u ng=1          $ 20 nA at Vgs 0.21 V (ss, out 0.24 V), off at Vgs -0.2 V
xsource_idle VSS dp source source sg13_lv_pmos w=2u l=0.5u ng=1    $ own well, Vsg 0.33 V at 20 nA (ss)

.ends sources
