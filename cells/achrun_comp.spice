* achrun_comp: PMOS-input two-stage continuous-time comparator
.subckt achrun_comp vdd vss inp inn out ib

* bias from ib
xbias ib ib vss vss sg13_lv_nmos w=2u l=4u ng=1 m=1 ; 2 uA reference diode
xbmir pbias ib vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1 ; half width, 1 uA into the PMOS diode
xpbias pbias pbias vdd vdd sg13_lv_pmos w=2u l=4u ng=1 m=1 ; PMOS reference diode
xptail tail pbias vdd vdd sg13_lv_pmos w=4u l=4u ng=1 m=1 ; 2 uA tail, 0.13 V above Vdsat at ss, 0 C

* input pair
* The wells sit on the tail, so the hold-side gate never sees more than about 0.5 V to its
* channel or well. Its tunnelling current stays in the pA range at ff, 1.32 V, 70 C.
xin_p out1 inp tail tail sg13_lv_pmos w=4u l=1u ng=1 m=1 ; 4 um2 on hold, wide for weak inversion and a high gm
xin_n mid1 inn tail tail sg13_lv_pmos w=4u l=1u ng=1 m=1 ; matched to xin_p

* load mirror, diode on the threshold side
xld_n mid1 mid1 vss vss sg13_lv_nmos w=1.5u l=12u ng=1 m=1 ; W/L 1/8 and 18 um2, half the pair's gm, so its offset share is small
xld_p out1 mid1 vss vss sg13_lv_nmos w=1.5u l=12u ng=1 m=1 ; matched to xld_n

* second stage
xgain out2 out1 vss vss sg13_lv_nmos w=0.3u l=2.4u ng=1 m=1 ; W/L and current of xld_p, small gate on out1 for a short delay
xload out2 pbias vdd vdd sg13_lv_pmos w=2u l=4u ng=1 m=1 ; 1 uA

* output inverters
xinv1p out3 out2 vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1 m=1 ; long, limits the crossing current near the trip point
xinv1n out3 out2 vss vss sg13_lv_nmos w=0.15u l=1u ng=1 m=1 ; long, as xinv1p
xinv2p out out3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; drives the flip-flop D pin and its wire
xinv2n out out3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; as xinv2p

* wire to the flip-flop, about 60 um
xcw1 out vss cparasitic c=6f
.ends achrun_comp
