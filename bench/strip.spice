* Silicon strip detector, bench model
* pad goes to the channel input, sig takes the bench's charge pulse, back is the p backplane.
* The strip's reverse current has to stay at 0.2 nA at every corner, so the diode runs at a
* pinned 27 C whatever the simulation temperature (ngspice's law would give 2 pA at 0 C and
* 65 nA at 70 C). The diode keeps its 2qI shot noise in .noise.

.subckt strip pad sig back params: cdet=10p
cdet sig back {cdet}
dleak back sig dstrip temp=27
rstrip sig pad 50
.ends strip

.model dstrip d is=0.2n n=1 cjo=0 rs=0
