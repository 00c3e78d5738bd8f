achrun convert8: whole channel converting 8 fC, one mismatch sample a run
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
.include ../cells/achrun_channel.spice
.include ctrl_cosim.spice
.include strip.spice
.include channel.spice

.param vdd=1.2 qin=8f tq=0.61u

* A looser relative tolerance halves the run's CPU time, and xtrtol gives the step control its
* usual truncation-error factor of 7, which ngspice drops to 1 wherever an XSPICE device sits in
* the circuit.
.option reltol=1e-3

.control
save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(ovf) v(done) v(vdda) v(ptq) v(xchan.csa_out) v(xchan.vref_csa)
set xtrtol=7
tran 1n 5.4u 0 5n
let tq = v(ptq)[0]
let half = v(vdda)[0] / 2
let last = length(time) - 1

* CSA baseline at the trigger; more than 20 mV from vref_csa voids the run
meas tran base_csa find v(xchan.csa_out) at={tq-10n}
meas tran base_ref find v(xchan.vref_csa) at={tq-10n}
let csa_baseline_mv = (base_csa - base_ref) * 1e3
echo "csa_baseline_mv = $&csa_baseline_mv"
if abs(csa_baseline_mv) gt 20
  echo "Error: the CSA baseline is $&csa_baseline_mv mV from vref_csa at the trigger, so the run is void"
end

let code_8fc = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7
  let code_8fc = code_8fc + weight * (v(code{$bit})[last] gt half)
  let weight = weight * 2
end
let overflow_8fc = v(ovf)[last] gt half
let finished = v(done)[last] gt half
if finished lt 1
  echo "Error: the conversion had not finished at the end of the run"
end
echo "code_8fc = $&code_8fc"
echo "overflow_8fc = $&overflow_8fc"
.endc
.end
