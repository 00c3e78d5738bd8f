achrun enc: noise of the front end at the hold node, over its charge gain, strip of {cdet} with 0.2 nA
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../cells/achrun_bias.spice
.include ../cells/achrun_ref.spice
.include ../cells/achrun_csa.spice
.include ../cells/achrun_feedback.spice
.include ../cells/achrun_shaper.spice
.include ../cells/achrun_sh.spice
.include ../cells/achrun_rundown.spice
.include ../cells/achrun_comp.spice
.include strip.spice
.include charge.spice
.include frontend.spice

.param vdd=1.2 qin=4f tq=2u cdet=10p

vdd vdd 0 {vdd}
xstrip in sig 0 strip cdet={cdet}
xq sig 0 charge_pulse charge={qin} start={tq}
* input of the noise analysis
iac sig 0 dc 0 ac 1

* tracking, sink off
vtrk trk 0 dc {vdd}
vrden rden 0 dc 0
* holder off from the logic's latest accept of the trigger, for its 400 clocks
vhen hen 0 pwl(0 {vdd} {tq+75n} {vdd} {tq+75.1n} 0 {tq+10.075u} 0 {tq+10.0751u} {vdd})

* carry tq and qin into the control section
vtq ptq 0 dc {tq}
vqin pqin 0 dc {qin}

* The noise analysis runs its own operating point, which converges from these guesses alone at
* every corner; without them it stops with too many iterations.
.nodeset v(in)=0.82 v(xfb.filt)=0.96 v(csa_out)=0.44 v(xfb.fr)=0.82 v(xfb.tail)=0.29 v(xfb.tailr)=0.30
.nodeset v(pz)=0.35 v(sh_out)=0.35 v(xshp.vh)=0.40 v(xshp.d1)=0.43 v(xshp.d2)=0.47 v(xshp.ts)=0.75

.control
save v(hold) v(csa_out) v(ptq) v(pqin) @d.xstrip.dleak[id]

* operating point of the noise run
op
let strip_current_na = -@d.xstrip.dleak[id] * 1e9
echo "strip_current_na = $&strip_current_na"
let hold_op = v(hold)
let csa_op = v(csa_out)
set hold_op = "$&hold_op"
set csa_op = "$&csa_op"

* integrated output noise; the sparse solver, since KLU breaks .noise
delete all
noise v(hold) iac dec 20 100 200meg
setplot noise2
let noise_uv = onoise_total * 1e6
echo "noise_uv = $&noise_uv"
set noise = "$&noise_uv"

* charge gain at the peak, from a small pulse, and the transient's baselines against the noise
* run's operating point; a difference above 1 mV voids the run
save v(hold) v(csa_out) v(ptq) v(pqin)
tran 5n 6u 0 20n
let tq = v(ptq)[0]
let electrons = v(pqin)[0] / 1.602177e-19
meas tran base find v(hold) at={tq-50n}
meas tran csa_base find v(csa_out) at={tq-50n}
meas tran peak max v(hold) from={tq} to={tq+3u}
let baseline_shift_mv = max(abs(base - $hold_op), abs(csa_base - $csa_op)) * 1e3
echo "baseline_shift_mv = $&baseline_shift_mv"
if baseline_shift_mv gt 1
  echo "Error: the baselines of the transient are $&baseline_shift_mv mV from the noise run's operating point"
end
let gain_uv_per_e = (peak - base) / electrons * 1e6
echo "gain_uv_per_e = $&gain_uv_per_e"
let enc_e = $noise / gain_uv_per_e
echo "enc_e = $&enc_e"
.endc
.end
