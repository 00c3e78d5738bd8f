achrun transfer: whole channel converting 0, 2, 4, 8 and 16 fC, one run each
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

.param vdd=1.2 qin=0 tlead=1.01u tq=4.01u tperiod=10u

* Five events in one run, because the co-simulated logic cannot restart: 0 fC on a lone trigger
* at tlead, then 2, 4, 8 and 16 fC every tperiod from tq, each with its trigger. The 0 fC event
* leaves no tail, so the 2 fC event follows it as soon as its code is out; the others wait 10 us
* for the shaper's tail of the one before.
xq2 sig 0 charge_pulse charge=2f start={tq}
xq4 sig 0 charge_pulse charge=4f start={tq+tperiod}
xq8 sig 0 charge_pulse charge=8f start={tq+2*tperiod}
xq16 sig 0 charge_pulse charge=16f start={tq+3*tperiod}
vperiod pperiod 0 dc {tperiod}
vlead_time plead 0 dc {tlead}

* A looser relative tolerance halves the run's CPU time, and xtrtol gives the step control its
* usual truncation-error factor of 7, which ngspice drops to 1 wherever an XSPICE device sits in
* the circuit. At tt, ss_0c and ff_70c the five codes came out as with a factor of 1.
.option reltol=1e-3

.control
save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(ovf) v(done) v(vdda) v(ptq) v(pperiod) v(plead) v(xchan.csa_out) v(xchan.vref_csa)
set xtrtol=7
tran 1n 41.7u 0 5n
let tq = v(ptq)[0]
let period = v(pperiod)[0]
let lead = v(plead)[0]
let half = v(vdda)[0] / 2

* Each code is read once its conversion must have finished and before the next trigger clears
* it: 2.5 us after the 0 fC trigger (a pedestal of 40 codes is done about 2.1 us after it), 9 us
* after the others, and 7.6 us after the last, when even an overflow has finished. A CSA baseline
* more than 20 mV from vref_csa at the first trigger shows a false operating point and voids the
* run; at later triggers the CSA still carries the slow reset tail of the event before, which the
* shaper's pole-zero network takes out.
let charges = vector(5)
let charges[1] = 2
let charges[2] = 4
let charges[3] = 8
let charges[4] = 16
let codes = vector(5)
let overflows = vector(5)
let starts = vector(5)
let reads = vector(5)
let starts[0] = lead
let reads[0] = lead + 2.5u
foreach event 1 2 3 4
  let starts[$event] = tq + ($event - 1) * period
  let reads[$event] = starts[$event] + 9u
end
let reads[4] = starts[4] + 7.6u
foreach event 0 1 2 3 4
  let start = starts[$event]
  let tread = reads[$event]
  let q = charges[$event]
  meas tran base_csa find v(xchan.csa_out) at={start-10n}
  meas tran base_ref find v(xchan.vref_csa) at={start-10n}
  let baseline_mv = (base_csa - base_ref) * 1e3
  echo "csa_baseline_{$&q}fc_mv = $&baseline_mv"
  if $event eq 0
    if abs(baseline_mv) gt 20
      echo "Error: the CSA baseline is $&baseline_mv mV from vref_csa at the first trigger, so the run is void"
    end
  end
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
    echo "Error: the conversion of $&q fC had not finished when its code was read"
  end
  let codes[$event] = code
  let overflows[$event] = overflow
  echo "code_{$&q}fc = $&code"
end

let pedestal_codes = codes[0]
let span_16fc_codes = codes[4] - codes[0]
let steps = vector(4)
let steps[0] = codes[1] - codes[0]
let steps[1] = codes[2] - codes[1]
let steps[2] = codes[3] - codes[2]
let steps[3] = codes[4] - codes[3]
let min_step_codes = vecmin(steps)
let overflow_16fc = overflows[4]
echo "pedestal_codes = $&pedestal_codes"
echo "span_16fc_codes = $&span_16fc_codes"
echo "min_step_codes = $&min_step_codes"
echo "overflow_16fc = $&overflow_16fc"
.endc
.end
