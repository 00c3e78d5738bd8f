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

.param vdd=1.2 qin=0 tq=1.01u tperiod=10u

* Five events in one run, one every tperiod from tq with its trigger: 0 fC (channel.spice's
* charge), then 2, 4, 8 and 16 fC. The co-simulated logic cannot restart, so every charge shares
* one transient, and tperiod is the channel's minimum event spacing.
iq2 sig 0 pwl(0 0 {tq+tperiod} 0 {tq+tperiod+1n} {2f/20n} {tq+tperiod+21n} {2f/20n} {tq+tperiod+22n} 0)
iq4 sig 0 pwl(0 0 {tq+2*tperiod} 0 {tq+2*tperiod+1n} {4f/20n} {tq+2*tperiod+21n} {4f/20n} {tq+2*tperiod+22n} 0)
iq8 sig 0 pwl(0 0 {tq+3*tperiod} 0 {tq+3*tperiod+1n} {8f/20n} {tq+3*tperiod+21n} {8f/20n} {tq+3*tperiod+22n} 0)
iq16 sig 0 pwl(0 0 {tq+4*tperiod} 0 {tq+4*tperiod+1n} {16f/20n} {tq+4*tperiod+21n} {16f/20n} {tq+4*tperiod+22n} 0)
vperiod pperiod 0 dc {tperiod}

* A looser relative tolerance halves the run's CPU time; at tt it gave the same five codes as
* the project's 1e-4.
.option reltol=1e-3

.control
save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(ovf) v(done) v(vdda) v(ptq) v(pperiod) v(xchan.csa_out) v(xchan.vref_csa)
tran 1n 50.2u 0 5n
let tq = v(ptq)[0]
let period = v(pperiod)[0]
let half = v(vdda)[0] / 2

* Each code is read 9 us after its trigger, when even an overflow has finished and before the
* next trigger clears it. A CSA baseline more than 20 mV from vref_csa at the first trigger shows
* a false operating point and voids the run; at later triggers the CSA still carries the slow
* reset tail of the event before, which the shaper's pole-zero network takes out.
let charges = vector(5)
let charges[1] = 2
let charges[2] = 4
let charges[3] = 8
let charges[4] = 16
let codes = vector(5)
let overflows = vector(5)
foreach event 0 1 2 3 4
  let start = tq + $event * period
  let tread = start + 9u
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
    echo "Error: the conversion of $&q fC had not finished 9 us after its trigger"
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
