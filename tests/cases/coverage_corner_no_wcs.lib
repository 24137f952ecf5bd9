* made-up resistor corner library without its worst case
.LIB res_typ_stat
  .param rsh_rhigh_norm= 1000
  .param rsh_rsil_norm= 5.0
.ENDL res_typ_stat

.LIB res_bcs
  .param rsh_rhigh = 700
  .param rsh_rsil  = 4.1
.ENDL res_bcs
