* estimated wire loads between the blocks
* pa_stack is drawn, and its own wiring comes from its extraction. The straps
* below run between blocks, outside the drawn cell, so they stay.

.subckt wires rf_in rf_out gd dd g1 d4 s2 vb_ps vb_drv rep_d cmp en sense_en
+ dac4 dac3 dac2 dac1 dac0 itrim ladder_en vss vss_ps

* RF path: wide, short straps between blocks
cw_rf_in  rf_in  vss    40f
cw_gd     gd     vss    20f
cw_dd     dd     vss    30f
cw_g1     g1     vss_ps 50f
cw_d4     d4     vss_ps 80f
cw_rf_out rf_out vss    40f

* bias and sense lines across the core, about 300 um of metal 2
cw_vb_ps  vb_ps  vss    30f
cw_vb_drv vb_drv vss    30f
cw_s2     s2     vss_ps 20f
cw_rep_d  rep_d  vss    15f
cw_itrim  itrim  vss    40f
cw_ladder ladder_en vss  30f

* logic from the trim controller
cw_cmp    cmp    vss    10f
cw_en     en     vss    10f
cw_sense  sense_en vss  10f
cw_dac4   dac4   vss    10f
cw_dac3   dac3   vss    10f
cw_dac2   dac2   vss    10f
cw_dac1   dac1   vss    10f
cw_dac0   dac0   vss    10f

.ends wires
