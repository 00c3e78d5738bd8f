achrun overrange: 8 fC alone, 100 fC, then 8 fC at the minimum event spacing and 10 us later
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

.param vdd=1.2 qin=8f tq=1.01u spacing=20u tperiod=10u

* A trigger every 10 us from tq, with 8 fC at tq (channel.spice's charge), 100 fC at tq + spacing,
* and 8 fC at tq + 2 spacing and 10 us after that; the triggers between them convert no charge.
xq100 sig 0 charge_pulse charge=100f start={tq+spacing}
xq8a sig 0 charge_pulse charge=8f start={tq+2*spacing}
xq8b sig 0 charge_pulse charge=8f start={tq+2*spacing+10u}
vspacing pspacing 0 dc {spacing}

* A looser relative tolerance halves the run's CPU time, and xtrtol gives the step control its
* usual truncation-error factor of 7, which ngspice drops to 1 wherever an XSPICE device sits in
* the circuit.
.option reltol=1e-3

.control
save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(ovf) v(done) v(vdda) v(ptq) v(pspacing) v(xchan.sh_out) v(xchan.csa_out) v(xchan.vref_csa)
set xtrtol=7
tran 1n 61u 0 5n
let tq = v(ptq)[0]
let gap = v(pspacing)[0]
let half = v(vdda)[0] / 2

meas tran base_csa find v(xchan.csa_out) at={tq-10n}
meas tran base_ref find v(xchan.vref_csa) at={tq-10n}
let csa_baseline_mv = (base_csa - base_ref) * 1e3
echo "csa_baseline_mv = $&csa_baseline_mv"
if abs(csa_baseline_mv) gt 20
  echo "Error: the CSA baseline is $&csa_baseline_mv mV from vref_csa at the first trigger, so the run is void"
end

* codes, read 9 us after each trigger, before the next one clears them: 8 fC alone, none, 100 fC,
* none, 8 fC and 8 fC
foreach event 0 1 2 3 4 5
  let tread = tq + $event * 10u + 9u
  let code = 0
  let weight = 1
  foreach bit 0 1 2 3 4 5 6 7
    meas tran level find v(code{$bit}) at=tread
    let code = code + weight * (level gt half)
    let weight = weight * 2
  end
  meas tran level find v(ovf) at=tread
  let overflow = level gt half
  meas tran level find v(done) at=tread
  if level lt half
    echo "Error: conversion $event had not finished 9 us after its trigger"
  end
  echo "code_event{$event} = $&code"
  echo "overflow_event{$event} = $&overflow"
end

* recovery: the last time after the 100 fC charge that the shaper output is more than half a
* nominal step (1.25 mV) from its baseline, before the next event
meas tran base_sh find v(xchan.sh_out) at={tq+gap-10n}
let away = abs(v(xchan.sh_out) - base_sh) gt 1.25m
let window = (time gt (tq + gap + 1u)) * (time lt (tq + 2 * gap - 10n))
let last_away = vecmax(time * away * window)
let recovery_us = (last_away - tq - gap) * 1e6
echo "recovery_us = $&recovery_us"
foreach after 5 10 15 19
  meas tran level find v(xchan.sh_out) at={tq+gap+$after*1e-6}
  let offset_mv = (level - base_sh) * 1e3
  echo "shaper_offset_{$after}us_mv = $&offset_mv"
end
meas tran csa_top max v(xchan.csa_out) from={tq+gap} to={tq+2*gap}
let csa_top_v = csa_top
echo "csa_top_v = $&csa_top_v"
.endc
.end
