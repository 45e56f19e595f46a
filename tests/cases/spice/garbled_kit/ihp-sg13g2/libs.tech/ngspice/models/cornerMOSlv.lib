* corner file cut short after the typical section, without .spiceinit beside it
.LIB mos_tt
  .param sg13g2_lv_nmos_vfbo = 1.0
  .include sg13g2_moslv_mod.lib
.ENDL mos_tt
