* made-up statistical resistor library without the rsil draw
.param num_sigmas=1

.param  mc_rsh_rhigh = 'gauss(rsh_rhigh_norm, 0.0833,  num_sigmas)'
.param  mc_rsh_rppd  = 'gauss(rsh_rppd_norm, 0.033,  num_sigmas)'

.param  rsh_rhigh = mc_rsh_rhigh
.param  rsh_rppd  = mc_rsh_rppd
