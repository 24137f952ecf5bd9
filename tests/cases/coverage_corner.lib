* made-up resistor corner library
.LIB res_typ
  .param rsh_rhigh = 1000
  .param rsh_rsil  = 5.0
.ENDL res_typ

.LIB res_typ_stat
  .param rsh_rhigh_norm= 1000
  .param rsh_rsil_norm= 5.0
.ENDL res_typ_stat

.LIB res_bcs
  .param rsh_rhigh = 700
  .param rsh_rsil  = 4.1
.ENDL res_bcs

.LIB res_wcs
  .param rsh_rhigh = 1300
  .param rsh_rsil  = 5.9
.ENDL res_wcs
