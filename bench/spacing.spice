achrun spacing: a 16 fC event, then an event of no charge 10 us later, whole channel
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

.param vdd=1.2 qin=16f tq=0.61u spacing=10u tperiod={spacing}

* Two triggers: 16 fC at tq (channel.spice's charge), and no charge at tq + spacing, whose hold
* instant samples the first event's tail.
vspacing pspacing 0 dc {spacing}

* A looser relative tolerance halves the run's CPU time, and xtrtol gives the step control its
* usual truncation-error factor of 7, which ngspice drops to 1 wherever an XSPICE device sits in
* the circuit.
.option reltol=1e-3

.control
save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(done) v(vdda) v(ptq) v(pspacing) v(xchan.sh_out)
set xtrtol=7
tran 1n 13.8u 0 5n
let tq = v(ptq)[0]
let gap = v(pspacing)[0]
let half = v(vdda)[0] / 2

* the tail of the 16 fC event at the second event's hold instant (39.5 clocks on average), in
* nominal steps of 400 nA x 25 ns / 4 pF
let lsb = 2.5e-3
meas tran base find v(xchan.sh_out) at={tq-10n}
meas tran at_second find v(xchan.sh_out) at={tq+gap+0.9875u}
let tail_first_lsb = (at_second - base) / lsb
echo "tail_first_lsb = $&tail_first_lsb"

* codes, read before the next trigger clears them
let read = vector(2)
let read[0] = tq + 8.6u
let read[1] = tq + gap + 3u
foreach event 0 1
  let tread = read[$event]
  let code = 0
  let weight = 1
  foreach bit 0 1 2 3 4 5 6 7
    meas tran level find v(code{$bit}) at=tread
    let code = code + weight * (level gt half)
    let weight = weight * 2
  end
  echo "code_event{$event} = $&code"
end
.endc
.end
