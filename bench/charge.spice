* Charge from the strip: a current pulse drawn out of sig from start, with 1 ns edges and a
* 20 ns top. Its height is the charge over the pulse's area (the top plus one edge), so that it
* delivers exactly the charge. period repeats it for a train of events.

.subckt charge_pulse sig ret params: charge=0 start=0 period=1
.param edge=1n top=20n
ipulse sig ret pulse(0 {charge/(top+edge)} {start} {edge} {edge} {top} {period})
.ends charge_pulse
