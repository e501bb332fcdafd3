* stand-in sampler: the top plates follow the inputs at once, with a cubic term on each side
.param cubic=6.22e-4
.subckt sample_dac VINP VINN TOPP TOPN VCM PHS PHT PHV VDDA VSS
btopp TOPP VSS V = v(VCM) - (v(VINP) - v(VCM)) - {cubic} * (v(VINP) - v(VCM)) * (v(VINP) - v(VCM)) * (v(VINP) - v(VCM))
btopn TOPN VSS V = v(VCM) - (v(VINN) - v(VCM)) - {cubic} * (v(VINN) - v(VCM)) * (v(VINN) - v(VCM)) * (v(VINN) - v(VCM))
.ends sample_dac
