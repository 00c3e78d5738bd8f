* achrun_channel: one readout channel, analog blocks and the synthesised control
* A deck includes achrun_ctrl either as kit transistors (build/ctrl/achrun_ctrl.spice, from make)
* or for co-simulation (bench/ctrl_cosim.spice).

.subckt achrun_channel vdda vssa vddd vssd in iref vth clk rst_n trig
+ code0 code1 code2 code3 code4 code5 code6 code7 ovf done

* bias and references
xbias vdda vssa ib_csa ib_fb ib_shp ib_cmp vref_csa achrun_bias
xref vdda vssa iref vth vref_sh vbn_rd vbc_rd achrun_ref

* signal chain
xcsa vdda vssa in csa_out ib_csa achrun_csa
xfb vdda vssa in csa_out vref_csa ib_fb pz achrun_feedback
xshp vdda vssa csa_out sh_out sh_out vref_sh ib_shp pz holder_en achrun_shaper
xsh vdda vssa sh_out hold track track_b achrun_sh
xrd vdda vssa hold rd_en rd_en_b vbn_rd vbc_rd achrun_rundown
xcmp vdda vssa hold vth cmp ib_cmp achrun_comp

* conversion control
xctrl vddd vssd clk rst_n trig cmp track track_b rd_en rd_en_b
+ code0 code1 code2 code3 code4 code5 code6 code7 ovf done holder_en achrun_ctrl

* wires between the drawn core's blocks and their neighbours: input pad to the CSA (200 um),
* CSA to the shaper (100 um), replica to the shaper (200 um), shaper to the hold switch (200 um)
xcw6 in vssa cparasitic c=20f
xcw7 csa_out vssa cparasitic c=10f
xcw8 pz vssa cparasitic c=20f
xcw9 sh_out vssa cparasitic c=20f

* wires between the analog blocks and the control, about 150 um each
xcw1 track vssa cparasitic c=15f
xcw2 track_b vssa cparasitic c=15f
xcw3 rd_en vssa cparasitic c=15f
xcw4 rd_en_b vssa cparasitic c=15f
xcw5 cmp vssa cparasitic c=15f
xcw10 holder_en vssa cparasitic c=15f
.ends achrun_channel
