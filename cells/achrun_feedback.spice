* achrun_feedback: Cf, Krummenacher reset with leakage compensation, pole-zero replica
.subckt achrun_feedback vdd vss in out vref ib pz

xcf out in cap_cmim w=12.9u l=12.9u                               ; Cf 250 fF, plate on out

* tail currents from ib (100 nA), in two steps of equal unit devices
xmf0 ib ib vss vss sg13_lv_nmos w=1u l=8u ng=1 m=12               ; reference diode
xmf1 ib2 ib vss vss sg13_lv_nmos w=1u l=8u ng=1 m=1               ; 12 nA with its drain high
xmf2 ib2 ib2 vdd vdd sg13_lv_pmos w=1u l=8u ng=1 m=1               ; turns the 12 nA round for the second diode
xmf3 ib3 ib2 vdd vdd sg13_lv_pmos w=1u l=8u ng=1 m=1               ; matched to xmf2
xmf4 ib3 ib3 vss vss sg13_lv_nmos w=1u l=8u ng=1 m=8              ; second reference diode, 12.5 nA
xmt tail ib3 vss vss sg13_lv_nmos w=1u l=8u ng=1 m=1              ; 1.5 nA Krummenacher tail
xmtr tailr ib3 vss vss sg13_lv_nmos w=1u l=8u ng=1 m=12           ; replica tail, 12x for C1/Cf

* Krummenacher pair
xmk1 in vref tail vss sg13_lv_nmos w=0.3u l=10u ng=1 m=1           ; sinks from the input, fast path; small W/L lifts Vgs so the tails sit near 0.2 V
xmk2 filt out tail vss sg13_lv_nmos w=0.3u l=10u ng=1 m=1          ; matched to xmk1
xmk3 filt filt vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=1            ; slow side diode
xmk4 in filt vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=1              ; leakage source into the input
xcfilt filt vdd cap_cmim w=36u l=36u                              ; 2 pF on 1/gm of 50 Mohm, 100 us, well below 1/tau_f

* pole-zero replica, 12x: pz gets 12 (I_mk4 + I_mk2 - I_tail), which is 12x the reset current
* The replica pair has no drain on pz, because the pair's sources sit too near the shaper's 0.35 V.
xmr1 dump vref tailr vss sg13_lv_nmos w=0.3u l=10u ng=1 m=12       ; replica of xmk1, 12 units
xmr7 dump dump vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=12            ; holds the drain near the input's 0.84 V so both pairs split alike
xmr2 mirr out tailr vss sg13_lv_nmos w=0.3u l=10u ng=1 m=12        ; replica of xmk2, its current goes to pz through the mirror below
xmr3 mirr mirr vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 m=1           ; small diode keeps this pole above 1 MHz
xmr5 pz mirr vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 m=1             ; copy of the diode, into pz
xmr4 pz filt vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=12              ; 12x the leakage source xmk4, from the same slow gate
xmr6 pz ib3 vss vss sg13_lv_nmos w=1u l=8u ng=1 m=12             ; sinks the replica tail's current

xcw1 pz vss cparasitic c=20f      ; 200 um to the shaper input
.ends achrun_feedback
