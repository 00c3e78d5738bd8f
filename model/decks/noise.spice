achrun model: output noise at the hold node and the charge gain, 10 pF strip with 0.2 nA
.include @HEADER@
.include @NETLIST@
.include @STDCELL@
.include @BENCH@/strip.spice
.include @BENCH@/charge.spice
.include @BENCH@/frontend.spice

.param qin=4f tq=0.61u

vdd vdd 0 {vdd}
xstrip in sig 0 strip
xq sig 0 charge_pulse charge={qin} start={tq}
* input of the noise analysis
iac sig 0 dc 0 ac 1
vtrk trk 0 dc {vdd}
vrden rden 0 dc 0
* holder off from the logic's accept of the trigger, 65 ns after it at this phase
vhen hen 0 pwl(0 {vdd} {tq+65n} {vdd} {tq+65.1n} 0 {tq+10.065u} 0 {tq+10.0651u} {vdd})

* The noise analysis runs its own operating point, which converges from these guesses alone at
* every corner.
.nodeset v(in)=0.82 v(xfb.filt)=0.96 v(csa_out)=0.44 v(xfb.fr)=0.82 v(xfb.tail)=0.29 v(xfb.tailr)=0.30
.nodeset v(pz)=0.35 v(sh_out)=0.35 v(xshp.vh)=0.40 v(xshp.d1)=0.43 v(xshp.d2)=0.47 v(xshp.ts)=0.75

.control
set wr_singlescale
set wr_vecnames
save v(hold)

* output noise density; the sparse solver, since KLU breaks .noise
op
let hold_op = v(hold)
echo "noise_hold_op_v = $&hold_op"
delete all
noise v(hold) iac dec 20 100 200meg
setplot noise1
wrdata noise.data onoise_spectrum

* a small pulse for the charge gain at the peak
save v(hold)
tran 2n 3.6u 0 10n
wrdata gain.data v(hold)
.endc
.end
