achrun model: held amplitude against charge, front end and hold path at one corner
.include @HEADER@
.include @NETLIST@
.include @STDCELL@
.include @BENCH@/strip.spice
.include @BENCH@/charge.spice
.include @BENCH@/frontend.spice

* the charge at 0.61 us and the hold instant of the channel decks: the logic lowers track 39.6
* clocks after a trigger at that phase, and starts the run-down two clocks later
.param qin=8f tq=0.61u thold=0.99u tgap=50n

vdd vdd 0 {vdd}
xstrip in sig 0 strip
xq sig 0 charge_pulse charge={qin} start={tq}
vtrk trk 0 pwl(0 {vdd} {tq+thold} {vdd} {tq+thold+0.1n} 0)
vrden rden 0 dc 0
* holder off from the logic's accept of the trigger, 65 ns after it at this phase
vhen hen 0 pwl(0 {vdd} {tq+65n} {vdd} {tq+65.1n} 0 {tq+10.065u} 0 {tq+10.0651u} {vdd})

.nodeset v(in)=0.82 v(xfb.filt)=0.97

.control
set wr_singlescale
set wr_vecnames
save v(hold)

* shaped pulse at the hold node while tracking
alterparam thold = 1
reset
tran 2n 4u 0 10n
wrdata pulse.data v(hold)

* held value at the start of the run-down, one run for each charge
alterparam thold = 0.99u
foreach charge 0 4 8 12 16
  alterparam qin = {$charge}f
  reset
  tran 2n 1.7u 0 10n
  meas tran held find v(hold) at=1.65u
  meas tran hold_start find v(hold) at=1.62u
  echo "held_{$charge}fc_v = $&held"
  echo "hold_start_{$charge}fc_v = $&hold_start"
end
.endc
.end
