achrun rundown_margin: Vds above Vdsat of every device in the run-down sink and reference stacks
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../cells/achrun_ref.spice
.include ../cells/achrun_rundown.spice

.param vdd=1.2

vdd vdd 0 {vdd}

* reference current and threshold, through their source impedances
iiref vdd irefs dc 1u
rirefp irefs 0 100meg
rirefs irefs iref 1k
vvth vths 0 dc 0.3
rvth vths vth 1k

xref vdd 0 iref vth vref_sh vbn_rd vbc_rd achrun_ref
xrd vdd 0 hold rd_en rd_en_b vbn_rd vbc_rd achrun_rundown

* sink steered onto a hold node at the bottom of the held range
vhold hold 0 dc 0.3
vrden rden 0 dc {vdd}
xrden rd_en rden vdd 0 sg13g2_buf_2
xrdenb rd_en_b rden vdd 0 sg13g2_inv_2

.control
op

* margins, in mV, with the gate names kept in the schematic blocks
let tail = v(xrd.tail)
let steer = v(xrd.steer)
let ref_tail = v(xref.ref_tail)
let ped_tail = v(xref.ped_tail)
let ref_top = v(xref.ref_top)
let pdiode = v(xref.pdiode)
let sink_mv = (tail - @n.xrd.xsink1.nsg13_lv_nmos[vdss]) * 1e3
let sink_mv = min(sink_mv, (tail - @n.xrd.xsink2.nsg13_lv_nmos[vdss]) * 1e3)
let sink_cas_mv = (steer - tail - @n.xrd.xcas1.nsg13_lv_nmos[vdss]) * 1e3
let sink_cas_mv = min(sink_cas_mv, (steer - tail - @n.xrd.xcas2.nsg13_lv_nmos[vdss]) * 1e3)
let ref_mv = 1e4
let ref_cas_mv = 1e4
foreach unit 1 2 3 4 5
  let ref_mv = min(ref_mv, (ref_tail - @n.xref.xref{$unit}.nsg13_lv_nmos[vdss]) * 1e3)
  let ref_cas_mv = min(ref_cas_mv, (ref_top - ref_tail - @n.xref.xcas{$unit}.nsg13_lv_nmos[vdss]) * 1e3)
end
let ped_mv = (ped_tail - @n.xref.xped.nsg13_lv_nmos[vdss]) * 1e3
let ped_cas_mv = (pdiode - ped_tail - @n.xref.xpcas.nsg13_lv_nmos[vdss]) * 1e3
let rundown_margin_mv = min(min(min(sink_mv, sink_cas_mv), min(ref_mv, ref_cas_mv)), min(ped_mv, ped_cas_mv))
echo "sink_margin_mv = $&sink_mv"
echo "sink_cascode_margin_mv = $&sink_cas_mv"
echo "ref_margin_mv = $&ref_mv"
echo "ref_cascode_margin_mv = $&ref_cas_mv"
echo "ped_margin_mv = $&ped_mv"
echo "ped_cascode_margin_mv = $&ped_cas_mv"
echo "rundown_margin_mv = $&rundown_margin_mv"

* pedestal mirror output against its diode
let xpo_vsd_below_diode_mv = (v(vref_sh) - pdiode) * 1e3
echo "xpo_vsd_below_diode_mv = $&xpo_vsd_below_diode_mv"
let sink_na = -i(vhold) * 1e9
echo "sink_current_na = $&sink_na"
.endc
.end
