* stand-in for the kit's corner parameters
.param sw_tox_hv_corner = {1.16e-08+corner_factor*0.0}
.param sw_nsd_pw_cj = {0.00135+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.025,1)
