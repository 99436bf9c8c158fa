* Mismatch section in the layout of the kit's corner file, with numbers of our own
.LIB mos_tt
  .param sg13g2_hv_nmos_vfbo = 1.0
.ENDL mos_tt

.LIB mos_tt_mismatch
  .param sg13g2_hv_nmos_vfbo = 1.0
  .include mismatch.lib
.ENDL mos_tt_mismatch
