* achrun_ref: run-down sink biases and the threshold-referenced baseline
.subckt achrun_ref vdd vss iref vth vref_sh vbn_rd vbc_rd

* iref input, self-biased cascode stack of five units
* The 1 uA reference drops about 80 mV across xrcas, which lifts the cascode gate above the
* mirror gate and gives the sink units 0.16 to 0.19 V of Vds at every corner.
xrin iref vbc_rd vss rppd w=0.5u l=20u b=0 ; 10 kohm, keeps the input pin apart from the cascode gate line
xrcas vbc_rd vbn_rd vss rppd w=0.5u l=30u b=4 ; about 80 kohm
xcas1 vbn_rd vbc_rd ref_tail vss sg13_lv_nmos w=6u l=4u ng=2 m=1 ; as the run-down cascode
xcas2 vbn_rd vbc_rd ref_tail vss sg13_lv_nmos w=6u l=4u ng=2 m=1
xcas3 vbn_rd vbc_rd ref_tail vss sg13_lv_nmos w=6u l=4u ng=2 m=1
xcas4 vbn_rd vbc_rd ref_tail vss sg13_lv_nmos w=6u l=4u ng=2 m=1
xcas5 vbn_rd vbc_rd ref_tail vss sg13_lv_nmos w=6u l=4u ng=2 m=1
xref1 ref_tail vbn_rd vss vss sg13_lv_nmos w=2u l=25u ng=1 m=1 ; run-down sink unit, 200 nA
xref2 ref_tail vbn_rd vss vss sg13_lv_nmos w=2u l=25u ng=1 m=1
xref3 ref_tail vbn_rd vss vss sg13_lv_nmos w=2u l=25u ng=1 m=1
xref4 ref_tail vbn_rd vss vss sg13_lv_nmos w=2u l=25u ng=1 m=1
xref5 ref_tail vbn_rd vss vss sg13_lv_nmos w=2u l=25u ng=1 m=1

* 1 uA copy into the PMOS mirror
xpcas1 pdiode vbc_rd ped_tail vss sg13_lv_nmos w=6u l=4u ng=2 m=1 ; same stack as the reference
xpcas2 pdiode vbc_rd ped_tail vss sg13_lv_nmos w=6u l=4u ng=2 m=1
xpcas3 pdiode vbc_rd ped_tail vss sg13_lv_nmos w=6u l=4u ng=2 m=1
xpcas4 pdiode vbc_rd ped_tail vss sg13_lv_nmos w=6u l=4u ng=2 m=1
xpcas5 pdiode vbc_rd ped_tail vss sg13_lv_nmos w=6u l=4u ng=2 m=1
xped1 ped_tail vbn_rd vss vss sg13_lv_nmos w=2u l=25u ng=1 m=1
xped2 ped_tail vbn_rd vss vss sg13_lv_nmos w=2u l=25u ng=1 m=1
xped3 ped_tail vbn_rd vss vss sg13_lv_nmos w=2u l=25u ng=1 m=1
xped4 ped_tail vbn_rd vss vss sg13_lv_nmos w=2u l=25u ng=1 m=1
xped5 ped_tail vbn_rd vss vss sg13_lv_nmos w=2u l=25u ng=1 m=1

* pedestal current into vref_sh
xpd pdiode pdiode vdd vdd sg13_lv_pmos w=4u l=20u ng=1 m=1 ; 80 um2 and strong inversion, 0.3% mirror sigma
xpo vref_sh pdiode vdd vdd sg13_lv_pmos w=4u l=20u ng=1 m=1 ; long for ro, its Vsd 18 mV below the diode's at ss_70c to 0.34 V above at ff_70c

* pedestal resistor from vref_sh into the vth pin
xrped vref_sh vth vss rppd w=1u l=37.67u b=4 ; 50 kohm typical, 50 mV at 1 uA

* wires to the run-down sink (100 um) and to the shaper (200 um)
xcw1 vbn_rd vss cparasitic c=10f
xcw2 vbc_rd vss cparasitic c=10f
xcw3 vref_sh vss cparasitic c=20f
.ends achrun_ref
