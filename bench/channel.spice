* achrun channel with its bench sources: supplies, strip, reference current, threshold,
* clock, reset and trigger. The deck sets qin (charge) and tq (its arrival, with the trigger).

* supplies, analog and logic apart
vdda vdda 0 dc {vdd}
vddd vddd 0 dc {vdd}
vssa vssa 0 dc 0
vssd vssd 0 dc 0

* strip, and the charge
.include charge.spice
xstrip in sig 0 strip
xq sig 0 charge_pulse charge={qin} start={tq}

* reference current and threshold, through their source impedances; the reference current has
* its own supply, so that the channel's supplies carry only the channel
vbench bench 0 dc {vdd}
iiref bench irefs dc 1u
rirefp irefs 0 100meg
rirefs irefs iref 1k
cirefp iref 0 2p
vvth vths 0 dc 0.3
rvth vths vth 1k
cvthp vth 0 2p

* 40 MHz clock, reset held low from the start, and the trigger with the charge, repeated every
* tperiod (by default not within a run); a deck may add one lone trigger at tlead ahead of them
vclk clks 0 pulse(0 {vdd} 0 100p 100p 12.4n 25n)
rclk clks clk 50
vrst rsts 0 pwl(0 0 0.5u 0 {0.5u+100p} {vdd})
rrst rsts rst_n 50
vtrig trigs trigl pulse(0 {vdd} {tq} 100p 100p 100n {tperiod})
vlead trigl 0 pulse(0 {vdd} {tlead} 100p 100p 100n 1)
rtrig trigs trig 50

xchan vdda vssa vddd vssd in iref vth clk rst_n trig
+ code0 code1 code2 code3 code4 code5 code6 code7 ovf done achrun_channel

* output pins
ccode0 code0 0 20f
ccode1 code1 0 20f
ccode2 code2 0 20f
ccode3 code3 0 20f
ccode4 code4 0 20f
ccode5 code5 0 20f
ccode6 code6 0 20f
ccode7 code7 0 20f
covf ovf 0 20f
cdone done 0 20f

* carry tq into the control section
vtq ptq 0 dc {tq}

.param tperiod=1 tlead=1

* The reset's sub-nA current would take milliseconds to settle the CSA, so the run rests on
* the operating point; these guide it to the right one.
.nodeset v(in)=0.82 v(xchan.xfb.filt)=0.97
