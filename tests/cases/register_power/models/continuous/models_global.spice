* stand-in for the kit's global parameters, with the same chain from oxide thickness to the overlap scale
.option scale=1.0u

.param
+ sw_tox_hv_nom = 11.60E-09

.param
+ sw_tox_hv = {sw_tox_hv_corner+sw_tox_hv_mc}
+ sw_func_tox_hv_ratio = {sw_tox_hv/sw_tox_hv_nom}
+ sw_func_nsd_pw_cj = {sw_nsd_pw_cj/1.35E-03}

.param
+ sw_tox_hv_mc = 0 ;  monte carlo term, zero at the corners
