achrun model: the whole channel converting 8 fC on the transistors
.include @HEADER@
.include @NETLIST@
.include @STDCELL@
.include @BENCH@/strip.spice
.include @CELLS@/achrun_channel.spice
.include @CTRL@
.include @BENCH@/channel.spice

.param qin=8f tq=0.61u

* A looser relative tolerance, and xtrtol gives the step control its usual truncation-error
* factor of 7, which ngspice drops to 1 wherever an XSPICE device sits in the circuit.
.option reltol=1e-3

* The reset's sub-nA current would take milliseconds to settle the CSA, so the run rests on
* the operating point.
.nodeset v(in)=0.82 v(xchan.xfb.filt)=0.97

.control
set wr_singlescale
set wr_vecnames
save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(ovf) v(done) v(xchan.hold) v(xchan.rd_en) v(xchan.cmp)

* long enough for a conversion that overflows
set xtrtol=7
tran 1n 8.3u 0 5n
wrdata channel.data v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(ovf) v(done) v(xchan.hold) v(xchan.rd_en) v(xchan.cmp)
.endc
.end
