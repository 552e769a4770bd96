* Made-up corner library whose second section is never closed
.LIB mos_tt
  .param occn_scale = 1.0
.ENDL mos_tt

.LIB mos_ss
  .param occn_scale = 1.1
