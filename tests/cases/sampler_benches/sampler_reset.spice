* stand-in sampler whose top plates follow the inputs only while PHS is low, and sit at VCM while it is high
.subckt sample_dac VINP VINN TOPP TOPN VCM PHS PHT PHV VDDA VSS
btopp TOPP VSS V = v(PHS) > 1.65 ? v(VCM) : v(VCM) - (v(VINP) - v(VCM))
btopn TOPN VSS V = v(PHS) > 1.65 ? v(VCM) : v(VCM) - (v(VINN) - v(VCM))
.ends sample_dac
