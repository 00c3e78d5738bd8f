* achrun_ref: run-down sink biases and the threshold-referenced baseline
.subckt achrun_ref vdd vss iref vth vref_sh vbn_rd vbc_rd

* iref input, cascode stack of five units
* The cascodes drain into ref_top and a follower takes vbn_rd a Vgs below it, because the
* weak-inversion units' own Vgs (44 mV at ff_70c) cannot hold the cascodes above their Vdsat.
xrin iref ref_top vss rppd w=0.5u l=20u b=0 ; 10 kohm, keeps the input pin apart from the loop node
xcas1 ref_top vbc_ref ref_tail vss sg13_lv_nmos w=6u l=4u ng=2 m=1 ; as the run-down cascode
xcas2 ref_top vbc_ref ref_tail vss sg13_lv_nmos w=6u l=4u ng=2 m=1
xcas3 ref_top vbc_ref ref_tail vss sg13_lv_nmos w=6u l=4u ng=2 m=1
xcas4 ref_top vbc_ref ref_tail vss sg13_lv_nmos w=6u l=4u ng=2 m=1
xcas5 ref_top vbc_ref ref_tail vss sg13_lv_nmos w=6u l=4u ng=2 m=1
xref1 ref_tail vbn_rd vss vss sg13_lv_nmos w=22.4u l=14u ng=1 m=1 ; run-down sink unit, 200 nA
xref2 ref_tail vbn_rd vss vss sg13_lv_nmos w=22.4u l=14u ng=1 m=1
xref3 ref_tail vbn_rd vss vss sg13_lv_nmos w=22.4u l=14u ng=1 m=1
xref4 ref_tail vbn_rd vss vss sg13_lv_nmos w=22.4u l=14u ng=1 m=1
xref5 ref_tail vbn_rd vss vss sg13_lv_nmos w=22.4u l=14u ng=1 m=1

* mirror gate follower
* xcc carries ref_top's movement onto vbn_rd in the ratio of the follower's gm to its load's,
* so the loop closes on the units' gm over the gate line as a diode-connected stack would.
* Without it the follower's pole under 8 pF of gates rings the loop.
xfol vdd ref_top vbn_rd vss sg13_lv_nmos w=1u l=10u ng=1 m=1 ; ref_top 0.36 V at ff_70c to 0.59 V at ss_0c
xfload vbn_rd vbn_rd vss vss sg13_lv_nmos w=34u l=6u ng=1 m=1 ; 0.5 to 0.6 uA, short to keep its gate small
xcc ref_top vbn_rd cap_cmim w=32u l=32u ; 1.5 pF

* tail level, half the threshold
* The sink's unit and cascode share the headroom above a hold node at vth, so both cascode
* amplifiers hold their tail at vth/2. The divider takes 82 nA of the pedestal current that
* would otherwise flow into the vth pin.
xrdiv1 vth vbc_rd vss rppd w=0.5u l=398u b=8 ; about 1.8 Mohm
xrdiv2 vbc_rd vss vss rppd w=0.5u l=402u b=8 ; 1% longer, evens the unit's and cascode's margins at 70 C

* cascode gate amplifier, holds ref_tail at vbc_rd
xabn abias vbn_rd vss vss sg13_lv_nmos w=6u l=14u ng=1 m=1 ; unit length, 24 to 33 nA
xabp abias abias vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=1 ; short, so the bias is up within the supply ramp
xatail amp_s abias vdd vdd sg13_lv_pmos w=4u l=4u ng=1 m=1 ; 85 to 110 nA
xa1 vbc_ref ref_tail amp_s vdd sg13_lv_pmos w=2u l=4u ng=1 m=1 ; small input gates on vbc_rd's 1 Mohm
xa2 amp_d vbc_rd amp_s vdd sg13_lv_pmos w=2u l=4u ng=1 m=1 ; as xa1
xa3 amp_d amp_d vss vss sg13_lv_nmos w=1u l=8u ng=1 m=1 ; mirror pole above the loop's crossover
xa4 vbc_ref amp_d vss vss sg13_lv_nmos w=1u l=8u ng=1 m=1 ; as xa3

* 0.2 uA copy into the PMOS mirror
xpcas pdiode vbc_ref ped_tail vss sg13_lv_nmos w=6u l=4u ng=2 m=1 ; as the reference cascodes
xped ped_tail vbn_rd vss vss sg13_lv_nmos w=22.4u l=14u ng=1 m=1 ; one unit

* pedestal current into vref_sh
xpd pdiode pdiode vdd vdd sg13_lv_pmos w=4u l=20u ng=1 m=1 ; one unit of the mirror at 200 nA
xpo vref_sh pdiode vdd vdd sg13_lv_pmos w=4u l=20u ng=1 m=5 ; five units, 1 uA, long for ro

* pedestal resistor from vref_sh into the vth pin
xrped vref_sh vth vss rppd w=1u l=37.67u b=4 ; 50 kohm typical, 50 mV at 1 uA

* wires to the run-down sink (100 um) and to the shaper (200 um)
xcw1 vbn_rd vss cparasitic c=10f
xcw2 vbc_rd vss cparasitic c=10f
xcw3 vref_sh vss cparasitic c=20f
.ends achrun_ref
