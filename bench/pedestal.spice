achrun pedestal: baseline against the comparator's DC trip point, in run-down steps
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
.include frontend.spice

.param vdd=1.2

vdd vdd 0 {vdd}
xstrip in sig 0 strip

* holding, with the sink on hold; vforce sets the held level and reads the sink's current
vtrk trk 0 dc 0
vrden rden 0 dc {vdd}
vhen hen 0 dc {vdd}
vforce hold 0 dc 0.5 ac 0

.nodeset v(in)=0.82 v(xfb.filt)=0.97 v(xshp.vh)=0.42

.control
save v(sh_out) v(cmp) v(vdd) i(vforce) v(vref_sh) v(vth) v(xshp.vh)

* baseline, and the run-down current at mid range
op
let baseline = v(sh_out)
let sink_na = -i(vforce) * 1e9
set baseline = "$&baseline"
set sink = "$&sink_na"
echo "baseline_v = $&baseline"
let holder_offset_mv = (v(sh_out) - v(vref_sh)) * 1e3
let vref_sh_mv = (v(vref_sh) - v(vth)) * 1e3
let vh = v(xshp.vh)
echo "holder_offset_mv = $&holder_offset_mv"
echo "vref_sh_mv = $&vref_sh_mv"
echo "vh_v = $&vh"
echo "sink_current_na = $&sink_na"

* hold-node capacitance at 100 kHz, switch open
alter vforce acmag = 1
ac lin 1 100k 100k
let c_hold_pf = -imag(i(vforce)) / (2 * pi * 100e3) * 1e12
set chold = "$&c_hold_pf"
echo "c_hold_pf = $&c_hold_pf"

* comparator trip point
dc vforce 0.25 0.35 0.1m
let half = v(vdd)[0] / 2
meas dc trip when v(cmp)=half cross=1
echo "trip_v = $&trip"

* one step is I_rd T_clk / C_hold
let lsb_mv = $sink * 1e-9 * 25e-9 / ($chold * 1e-12) * 1e3
let pedestal_lsb = ($baseline - trip) * 1e3 / lsb_mv
echo "lsb_mv = $&lsb_mv"
echo "pedestal_lsb = $&pedestal_lsb"
.endc
.end
