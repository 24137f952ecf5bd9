* made-up statistical resistor library with known spreads
.param num_sigmas=2

.param  mc_rsh_rhigh = 'gauss(rsh_rhigh_norm, 0.2,  num_sigmas)'
.param  mc_rsh_rsil  = 'gauss(rsh_rsil_norm, 0.06,  1)'
.param  mc_rsh_rppd  = 'gauss(rsh_rppd_norm, 0.5,  num_sigmas)'

.param  rsh_rhigh = mc_rsh_rhigh
.param  rsh_rsil  = mc_rsh_rsil
.param  rsh_rppd  = mc_rsh_rppd
