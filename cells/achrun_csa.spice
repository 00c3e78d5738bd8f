* achrun_csa: single-ended PMOS-input folded-cascode charge amplifier
.subckt achrun_csa vdd vss in out ib

* bias from ib (5 uA)
xmb1 ib ib vss vss sg13_lv_nmos w=2.5u l=2u ng=1 m=1              ; 5 uA reference diode, 1/16 of the fold sink
* The fold sink's gate is filtered by xrb1 on xcb1, yet xrb1 still adds about 60 e at ss_70c. A larger
* xrb1 does not help, because xcb1's gate leakage flows through it and already lowers vbn by 7 mV
* at tt and 26 mV at ff_70c.
xrb1 ib vbn vss rppd w=0.5e-6 l=96e-6 b=19                       ; vbn filter, 1 Mohm
xcb1 vss vbn vss vss sg13_lv_nmos w=10u l=10u ng=1 m=64           ; MOS cap, about 65 pF
xmb2 vbp vbn vss vss sg13_lv_nmos w=1u l=2u ng=1 m=1              ; 2 uA into the PMOS load diode
xmb3 vbp vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1              ; load reference diode
xmb4 vbc vbpf vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1             ; 1 uA into the cascode gate replica
xmb5 vbc vbc vfr vss sg13_lv_nmos w=4u l=1u ng=1 m=1              ; xm3 at a quarter of its width and current
xrf vfr vss vss rppd w=0.5u l=52u b=9                              ; 270 kohm
xcb2 vss vbc vss vss sg13_lv_nmos w=10u l=10u ng=1 m=32           ; MOS cap, about 35 pF, the cascode gate's noise reaches the fold node

* xm5 and xmb4 take vbp through a filter, so that the load diode's noise stays off the output
xrpf vbp vbpf vss rppd w=0.5e-6 l=96e-6 b=19                     ; 1 Mohm
xcpf vdd vbpf vdd vdd sg13_lv_pmos w=10u l=10u ng=1 m=16           ; PMOS cap to vdd, about 16 pF; an NMOS cap leaks 170 nA at ff_70c

xmb6 vbpc vbn vss vss sg13_lv_nmos w=0.5u l=2u ng=1 m=1            ; 1 uA out of the PMOS cascode diode
xrp vdd vpr vss rppd w=0.5u l=62u b=5                              ; 192 kohm, leaves xm4 headroom near the top of the swing
xmb7 vbpc vbpc vpr vdd sg13_lv_pmos w=1u l=1u ng=1 m=1            ; xm4 at a quarter of its width and current

* signal path
xm1 fold in vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 m=32           ; input, 77 uA, W/L 1280, the large area for its 1/f noise
xm2 fold vbn vss vss sg13_lv_nmos w=20u l=2u ng=4 m=2             ; 80 uA fold sink, Vov near 0.17 V keeps its gm, and so its noise, under half of the input's
xm3 out vbc fold vss sg13_lv_nmos w=16u l=1u ng=4 m=1             ; cascode, 4 uA, deep weak inversion for a low Vdsat
xm4 out vbpc ld vdd sg13_lv_pmos w=4u l=1u ng=1 m=1               ; load cascode
xm5 ld vbpf vdd vdd sg13_lv_pmos w=8u l=2u ng=2 m=1               ; load source, 4 uA

.ends achrun_csa
