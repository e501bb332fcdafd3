* stand-in sampler: the top plates follow the inputs at once, with a square term on side P only
.param square=2.0e-4
.subckt sample_dac VINP VINN TOPP TOPN VCM PHS PHT PHV VDDA VSS
btopp TOPP VSS V = v(VCM) - (v(VINP) - v(VCM)) - {square} * (v(VINP) - v(VCM)) * (v(VINP) - v(VCM))
btopn TOPN VSS V = v(VCM) - (v(VINN) - v(VCM))
.ends sample_dac
