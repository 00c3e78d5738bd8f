* Wires between the drawn core's blocks and their neighbours, as in the channel: input pad to
* the CSA (200 um), CSA to the shaper (100 um), replica to the shaper (200 um), shaper to the hold
* switch (200 um). No top level is drawn, so the front-end decks load these nets with them.
xcw_in in 0 cparasitic c=20f
xcw_csa csa_out 0 cparasitic c=10f
xcw_pz pz 0 cparasitic c=20f
xcw_sh sh_out 0 cparasitic c=20f
