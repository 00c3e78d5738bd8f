* achrun_ref: run-down sink biases and the threshold-referenced baseline
.subckt achrun_ref vdd vss iref vth vref_sh vbn_rd vbc_rd

* iref input, cascode stack of five units
* The cascodes drain into ref_top rather than into the mirror gate, and a follower takes vbn_rd
* a Vgs below ref_top. The units' own Vgs (0.06 V at ff_70c) then no longer bounds the cascodes'
* Vds. xrz and xcomp hold the loop's overshoot on a step of iref to 8 to 11%.
xrin iref ref_top vss rppd w=0.5u l=20u b=0 ; 10 kohm, keeps the input pin apart from the loop node
xcas1 ref_top vbc_rd ref_tail vss sg13_lv_nmos w=12u l=4u ng=2 m=1 ; as the run-down cascode
xcas2 ref_top vbc_rd ref_tail vss sg13_lv_nmos w=12u l=4u ng=2 m=1
xcas3 ref_top vbc_rd ref_tail vss sg13_lv_nmos w=12u l=4u ng=2 m=1
xcas4 ref_top vbc_rd ref_tail vss sg13_lv_nmos w=12u l=4u ng=2 m=1
xcas5 ref_top vbc_rd ref_tail vss sg13_lv_nmos w=12u l=4u ng=2 m=1
xref1 ref_tail vbn_rd vss vss sg13_lv_nmos w=12.8u l=8u ng=1 m=1 ; run-down sink unit, 200 nA
xref2 ref_tail vbn_rd vss vss sg13_lv_nmos w=12.8u l=8u ng=1 m=1
xref3 ref_tail vbn_rd vss vss sg13_lv_nmos w=12.8u l=8u ng=1 m=1
xref4 ref_tail vbn_rd vss vss sg13_lv_nmos w=12.8u l=8u ng=1 m=1
xref5 ref_tail vbn_rd vss vss sg13_lv_nmos w=12.8u l=8u ng=1 m=1
xrz ref_top comp vss rppd w=0.5u l=80u b=4 ; about 200 kohm
xcomp comp vss cap_cmim w=20u l=20u ; 0.6 pF

* mirror gate follower
xfol vdd ref_top vbn_rd vss sg13_lv_nmos w=0.5u l=4u ng=1 m=1 ; narrow for Vgs, ref_top 0.37 V at ff_70c
xfload vbn_rd vbn_rd vss vss sg13_lv_nmos w=64u l=8u ng=4 m=1 ; five units, 1 uA, so it still conducts with xpgate's 0.38 uA

* cascode gate
* xtrack sits on two units with its gate about 55 mV above the mirror gate. Both are in weak
* inversion, so track_tail is kT/q times the log of their W/L ratio (36 against 1.6) plus that
* drop over n, which follows the units' Vdsat of about 4 kT/q. xreplica, a run-down cascode at
* its own current, puts vbc_rd one cascode Vgs above track_tail, so every cascode's source sits
* there. Both feeds come from xtrack's own current rather than from the pedestal mirror, which
* left a state without current that the operating point found.
xpbias pbias pbias vdd vdd sg13_lv_pmos w=2u l=50u ng=1 m=1 ; xtrack's current, 200 nA
xpgate track_gate pbias vdd vdd sg13_lv_pmos w=4u l=50u ng=1 m=1 ; twice xpbias, 0.38 uA
xrtrack track_gate vbn_rd vss rppd w=0.5u l=57u b=4 ; about 146 kohm, 50 to 62 mV
xtrack pbias track_gate track_tail vss sg13_lv_nmos w=216u l=6u ng=18 m=1 ; 200 nA, long to cut its drain's pull on its source
xtail1 track_tail vbn_rd vss vss sg13_lv_nmos w=12.8u l=8u ng=1 m=1 ; as xref1
xtail2 track_tail vbn_rd vss vss sg13_lv_nmos w=12.8u l=8u ng=1 m=1
xreplica vbc_rd vbc_rd track_tail vss sg13_lv_nmos w=12u l=4u ng=2 m=1 ; as the run-down cascode
xpreplica vbc_rd pbias vdd vdd sg13_lv_pmos w=2u l=50u ng=1 m=1 ; as xpbias, so xtrack and xreplica share the units' 400 nA

* 1 uA copy into the PMOS mirror
xpcas1 pdiode vbc_rd ped_tail vss sg13_lv_nmos w=12u l=4u ng=2 m=1 ; same stack as the reference
xpcas2 pdiode vbc_rd ped_tail vss sg13_lv_nmos w=12u l=4u ng=2 m=1
xpcas3 pdiode vbc_rd ped_tail vss sg13_lv_nmos w=12u l=4u ng=2 m=1
xpcas4 pdiode vbc_rd ped_tail vss sg13_lv_nmos w=12u l=4u ng=2 m=1
xpcas5 pdiode vbc_rd ped_tail vss sg13_lv_nmos w=12u l=4u ng=2 m=1
xped1 ped_tail vbn_rd vss vss sg13_lv_nmos w=12.8u l=8u ng=1 m=1
xped2 ped_tail vbn_rd vss vss sg13_lv_nmos w=12.8u l=8u ng=1 m=1
xped3 ped_tail vbn_rd vss vss sg13_lv_nmos w=12.8u l=8u ng=1 m=1
xped4 ped_tail vbn_rd vss vss sg13_lv_nmos w=12.8u l=8u ng=1 m=1
xped5 ped_tail vbn_rd vss vss sg13_lv_nmos w=12.8u l=8u ng=1 m=1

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
