* achrun_shaper: CR-RC shaper around a two-stage amplifier, with reference buffer and baseline holder
.subckt achrun_shaper vdd vss in out fb vref ib pz holder_en

* bias from ib (2 uA)
xmb1 ib ib vss vss sg13_lv_nmos w=2u l=2u ng=1 m=1                ; 2 uA reference diode
xmb2 vbp ib vss vss sg13_lv_nmos w=2u l=2u ng=1 m=1                ; copy of the 2 uA into the PMOS reference
xmb3 vbp vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1              ; PMOS reference, 2 uA
xmb4 vbh vbp vdd vdd sg13_lv_pmos w=1u l=40u ng=1 m=1             ; 25 nA for the holder
xmb5 vbh vbh vss vss sg13_lv_nmos w=0.5u l=40u ng=1 m=12          ; W/L 1/80 a unit, well above its off leakage at ff and 70 C
xmb6 vbhp vbh vss vss sg13_lv_nmos w=0.5u l=40u ng=1 m=1            ; 2 nA
xmb7 vbhp vbhp vdd vdd sg13_lv_pmos w=1u l=8u ng=1 m=1             ; 2 nA diode for the holder tail

* CR-RC network, tau = R1 C1 = R2 C2
xc1 in pz cap_cmim w=16.52u l=16.52u m=6                          ; C1 2.4 pF, 9.3 times the reset replica's effective Cf, set by simulation
* R1 343 kohm, drawn as 11 straight segments of 31.2 kohm in series
xr1_1 pz r1_1 vss rppd w=0.5e-6 l=61.12e-6 b=0
xr1_2 r1_1 r1_2 vss rppd w=0.5e-6 l=61.12e-6 b=0
xr1_3 r1_2 r1_3 vss rppd w=0.5e-6 l=61.12e-6 b=0
xr1_4 r1_3 r1_4 vss rppd w=0.5e-6 l=61.12e-6 b=0
xr1_5 r1_4 r1_5 vss rppd w=0.5e-6 l=61.12e-6 b=0
xr1_6 r1_5 r1_6 vss rppd w=0.5e-6 l=61.12e-6 b=0
xr1_7 r1_6 r1_7 vss rppd w=0.5e-6 l=61.12e-6 b=0
xr1_8 r1_7 r1_8 vss rppd w=0.5e-6 l=61.12e-6 b=0
xr1_9 r1_8 r1_9 vss rppd w=0.5e-6 l=61.12e-6 b=0
xr1_10 r1_9 r1_10 vss rppd w=0.5e-6 l=61.12e-6 b=0
xr1_11 r1_10 refb vss rppd w=0.5e-6 l=61.12e-6 b=0
xc2 fb fbk cap_cmim w=25.8u l=25.8u                              ; C2 1 pF
* R2 0.85 Mohm, drawn as 22 straight segments of 38.5 kohm in series
xr2_1 fb r2_1 vss rppd w=0.5e-6 l=74.64e-6 b=0
xr2_2 r2_1 r2_2 vss rppd w=0.5e-6 l=74.64e-6 b=0
xr2_3 r2_2 r2_3 vss rppd w=0.5e-6 l=74.64e-6 b=0
xr2_4 r2_3 r2_4 vss rppd w=0.5e-6 l=74.64e-6 b=0
xr2_5 r2_4 r2_5 vss rppd w=0.5e-6 l=74.64e-6 b=0
xr2_6 r2_5 r2_6 vss rppd w=0.5e-6 l=74.64e-6 b=0
xr2_7 r2_6 r2_7 vss rppd w=0.5e-6 l=74.64e-6 b=0
xr2_8 r2_7 r2_8 vss rppd w=0.5e-6 l=74.64e-6 b=0
xr2_9 r2_8 r2_9 vss rppd w=0.5e-6 l=74.64e-6 b=0
xr2_10 r2_9 r2_10 vss rppd w=0.5e-6 l=74.64e-6 b=0
xr2_11 r2_10 r2_11 vss rppd w=0.5e-6 l=74.64e-6 b=0
xr2_12 r2_11 r2_12 vss rppd w=0.5e-6 l=74.64e-6 b=0
xr2_13 r2_12 r2_13 vss rppd w=0.5e-6 l=74.64e-6 b=0
xr2_14 r2_13 r2_14 vss rppd w=0.5e-6 l=74.64e-6 b=0
xr2_15 r2_14 r2_15 vss rppd w=0.5e-6 l=74.64e-6 b=0
xr2_16 r2_15 r2_16 vss rppd w=0.5e-6 l=74.64e-6 b=0
xr2_17 r2_16 r2_17 vss rppd w=0.5e-6 l=74.64e-6 b=0
xr2_18 r2_17 r2_18 vss rppd w=0.5e-6 l=74.64e-6 b=0
xr2_19 r2_18 r2_19 vss rppd w=0.5e-6 l=74.64e-6 b=0
xr2_20 r2_19 r2_20 vss rppd w=0.5e-6 l=74.64e-6 b=0
xr2_21 r2_20 r2_21 vss rppd w=0.5e-6 l=74.64e-6 b=0
xr2_22 r2_21 fbk vss rppd w=0.5e-6 l=74.64e-6 b=0
xr3 fbk refb vss rppd w=0.5e-6 l=75.13e-6 b=0                      ; R3 38 kohm, one straight segment beside R2's, G = 1 + R2/R3 = 23

* main amplifier, first stage, PMOS pair in weak inversion, wells on the common source
xmt ts vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=4 m=1               ; tail 8 uA
xma1 d1 fbk ts ts sg13_lv_pmos w=10u l=1u ng=2 m=1                ; pair laid ABBA, A half
xmb1p d2 pz ts ts sg13_lv_pmos w=10u l=1u ng=2 m=1                ; B half
xmb2p d2 pz ts ts sg13_lv_pmos w=10u l=1u ng=2 m=1                ; B half
xma2 d1 fbk ts ts sg13_lv_pmos w=10u l=1u ng=2 m=1                ; A half
xml1 d1 d1 vss vss sg13_lv_nmos w=1.5u l=6u ng=1 m=2              ; mirror load, low gm and 18 um2 against its share of the offset, two halves laid ABBA
xml2 d2 d1 vss vss sg13_lv_nmos w=1.5u l=6u ng=1 m=2               ; matched to xml1

* main amplifier, second stage and compensation
xm6 out d2 vss vss sg13_lv_nmos w=4.3u l=2u ng=1 m=1              ; 20 uA common source, five times a load's current on 4.3 times its W/L, so d2 rests just above the load's Vgs at every corner
xm7 out vbp vdd vdd sg13_lv_pmos w=40u l=2u ng=8 m=1              ; 20 uA load
xcc out cz cap_cmim w=18.3u l=18.3u                               ; Cc 0.5 pF
xrz cz d2 vss rppd w=0.5e-6 l=70e-6 b=0                          ; nulling resistor, 21 kohm, a left-half-plane zero near the crossover against the hold load

* reference buffer, unity gain: R1 and R3 return here, never to the 50 kohm vref itself
xbt bts vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1               ; tail 2 uA
xba bd1 refb bts bts sg13_lv_pmos w=5u l=1u ng=1 m=2               ; 10 um2 a side, two halves laid ABBA
xbb bd2 vref bts bts sg13_lv_pmos w=5u l=1u ng=1 m=2               ; matched to xba
xbl1 bd1 bd1 vss vss sg13_lv_nmos w=1u l=4u ng=1 m=2               ; mirror load, long for a low gm, two halves laid ABBA
xbl2 bd2 bd1 vss vss sg13_lv_nmos w=1u l=4u ng=1 m=2               ; matched to xbl1
xb6 refb bd2 vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1            ; 4 uA output device, sinks the R3 signal current
xb7 refb vbp vdd vdd sg13_lv_pmos w=8u l=2u ng=2 m=1              ; 4 uA
xbc refb bcz cap_cmim w=18.3u l=18.3u                             ; Cc 0.5 pF
xbrz bcz bd2 vss rppd w=0.5e-6 l=20e-6 b=0                         ; nulling resistor, about 10 kohm

* baseline holder: slow OTA on a 20 pF integrator, trimming the first stage's balance
* The trim acts on d2, where 0.35 uA moves the output by 75 mV, to keep the trim devices' noise off
* the signal path. The pair is PMOS with its wells on vdd, so that a pulse on xhb's gate neither
* drags the common source nor couples through it into vref.
xht hts vbhp vdd vdd sg13_lv_pmos w=1u l=8u ng=1 m=1              ; tail 2 nA
xha hd1 vref hts vdd sg13_lv_pmos w=5u l=10u ng=1 m=2             ; big pair, its offset is the pedestal's, two halves laid ABBA
xhb vh hg hts vdd sg13_lv_pmos w=5u l=10u ng=1 m=2                 ; matched to xha
xhl1 hd1 hd1 vss vss sg13_lv_nmos w=0.3u l=60u ng=1 m=1           ; W/L 1/200 keeps the off leakage at ff and 70 C under 0.1 nA
xhl2 vh hd1 vss vss sg13_lv_nmos w=0.3u l=60u ng=1 m=1             ; matched to xhl1
xch vh vss cap_cmim w=28.9u l=28.9u m=16                          ; 20 pF in 16 units, so the 2 nA tail slews vh by 0.1 mV/us at most
xhs d2 vh hsrc vss sg13_lv_nmos w=3u l=10u ng=1 m=1              ; trim sink, 0.35 uA near vh = 0.4 V, small gate against tunnelling onto vh
* 300 kohm, drawn as 8 straight segments of 37.2 kohm in series; the trim's gm falls to 2.4 uS
xrhs_1 hsrc rhs_1 vss rppd w=0.5e-6 l=72.22e-6 b=0
xrhs_2 rhs_1 rhs_2 vss rppd w=0.5e-6 l=72.22e-6 b=0
xrhs_3 rhs_2 rhs_3 vss rppd w=0.5e-6 l=72.22e-6 b=0
xrhs_4 rhs_3 rhs_4 vss rppd w=0.5e-6 l=72.22e-6 b=0
xrhs_5 rhs_4 rhs_5 vss rppd w=0.5e-6 l=72.22e-6 b=0
xrhs_6 rhs_5 rhs_6 vss rppd w=0.5e-6 l=72.22e-6 b=0
xrhs_7 rhs_6 rhs_7 vss rppd w=0.5e-6 l=72.22e-6 b=0
xrhs_8 rhs_7 vss vss rppd w=0.5e-6 l=72.22e-6 b=0
xhp d2 vbp vdd vdd sg13_lv_pmos w=0.7u l=2u ng=1 m=1              ; fixed 0.35 uA source

* holder input, off from the logic's accept of a trigger for 10 us
* holder_en falls 50 to 75 ns after the trigger, when fb has already risen by up to 90 mV for
* 16 fC, so xhb's gate sees fb through two RC sections of about 0.5 us and keeps within 0.6 mV
* of the baseline at that instant.
* 484 kohm, drawn as 13 straight segments of 37.2 kohm in series
xrha_1 fb rha_1 vss rppd w=0.5e-6 l=72.22e-6 b=0
xrha_2 rha_1 rha_2 vss rppd w=0.5e-6 l=72.22e-6 b=0
xrha_3 rha_2 rha_3 vss rppd w=0.5e-6 l=72.22e-6 b=0
xrha_4 rha_3 rha_4 vss rppd w=0.5e-6 l=72.22e-6 b=0
xrha_5 rha_4 rha_5 vss rppd w=0.5e-6 l=72.22e-6 b=0
xrha_6 rha_5 rha_6 vss rppd w=0.5e-6 l=72.22e-6 b=0
xrha_7 rha_6 rha_7 vss rppd w=0.5e-6 l=72.22e-6 b=0
xrha_8 rha_7 rha_8 vss rppd w=0.5e-6 l=72.22e-6 b=0
xrha_9 rha_8 rha_9 vss rppd w=0.5e-6 l=72.22e-6 b=0
xrha_10 rha_9 rha_10 vss rppd w=0.5e-6 l=72.22e-6 b=0
xrha_11 rha_10 rha_11 vss rppd w=0.5e-6 l=72.22e-6 b=0
xrha_12 rha_11 rha_12 vss rppd w=0.5e-6 l=72.22e-6 b=0
xrha_13 rha_12 hf vss rppd w=0.5e-6 l=72.22e-6 b=0
xcha vss hf cap_cmim w=25.8u l=25.8u                            ; 1 pF, hf on the Metal5 plate
* 484 kohm on the gate's own 0.7 pF, 13 segments as above
xrhb_1 hf rhb_1 vss rppd w=0.5e-6 l=72.22e-6 b=0
xrhb_2 rhb_1 rhb_2 vss rppd w=0.5e-6 l=72.22e-6 b=0
xrhb_3 rhb_2 rhb_3 vss rppd w=0.5e-6 l=72.22e-6 b=0
xrhb_4 rhb_3 rhb_4 vss rppd w=0.5e-6 l=72.22e-6 b=0
xrhb_5 rhb_4 rhb_5 vss rppd w=0.5e-6 l=72.22e-6 b=0
xrhb_6 rhb_5 rhb_6 vss rppd w=0.5e-6 l=72.22e-6 b=0
xrhb_7 rhb_6 rhb_7 vss rppd w=0.5e-6 l=72.22e-6 b=0
xrhb_8 rhb_7 rhb_8 vss rppd w=0.5e-6 l=72.22e-6 b=0
xrhb_9 rhb_8 rhb_9 vss rppd w=0.5e-6 l=72.22e-6 b=0
xrhb_10 rhb_9 rhb_10 vss rppd w=0.5e-6 l=72.22e-6 b=0
xrhb_11 rhb_10 rhb_11 vss rppd w=0.5e-6 l=72.22e-6 b=0
xrhb_12 rhb_11 rhb_12 vss rppd w=0.5e-6 l=72.22e-6 b=0
xrhb_13 rhb_12 hs vss rppd w=0.5e-6 l=72.22e-6 b=0
xhsw hs holder_en hg vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1   ; minimum size: its charge moves the held gate by under 1 mV, and its leakage by under 0.4 mV in 10 us at ff_70c

.ends achrun_shaper
