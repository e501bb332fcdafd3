* stand-in for the kit's binned model of the 5 V nfet: one bin from 0.5 um to 2 um, round capacitances
.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b mult=1
.param l = 1 w = 1 ad = 0 as = 0 pd = 0 ps = 0
Msky130_fd_pr__nfet_g5v0d10v5 d g s b nhv_model l = {l} w = {w} ad = {ad} as = {as} pd = {pd} ps = {ps}
.model nhv_model.1 nmos
+ level = 54 lmin = 5E-7 lmax = 2E-6 wmin = 5E-7
+ wmax = 2E-6 version = 4.5
+ epsrox = 3.9 toxe = 1.16E-8 xl = 0 xw = 0
+ dlc = 5E-8 dwc = 0
+ cgso = {2E-10/sw_func_tox_hv_ratio} cgdo = {2E-10/sw_func_tox_hv_ratio}
+ cgsl = 0 cgdl = 0 cf = 0
+ cjs = {1E-3*sw_func_nsd_pw_cj} mjs = 0.5 pbs = 1
+ cjsws = 1E-10 mjsws = 0.5 pbsws = 1
+ cjswgs = 0 mjswgs = 0.5 pbswgs = 1
.model nhv_model.2 nmos
+ level = 54 lmin = 2E-6 lmax = 1E-5 wmin = 5E-7
+ wmax = 2E-6 version = 4.5
+ epsrox = 3.9 toxe = 1.16E-8 xl = 0 xw = 0
+ dlc = 5E-8 dwc = 0
+ cgso = 0 cgdo = 0
+ cgsl = 0 cgdl = 0 cf = 0
+ cjs = 0 mjs = 0.5 pbs = 1
+ cjsws = 0 mjsws = 0.5 pbsws = 1
+ cjswgs = 0 mjswgs = 0.5 pbswgs = 1
.ends sky130_fd_pr__nfet_g5v0d10v5
