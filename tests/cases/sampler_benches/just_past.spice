* side P's CB 5.01 V below its G, just past the 5 V row
.param n_b0=1
.param n_b1=1
.param n_b2=1
.param n_b3=1
.param n_b4=1
.param n_b5=1
.param n_b6=1
.param n_b7=1
.param n_b8=1
.param n_b9=1
.param n_bh=1
.param n_bp=1
.param n_cb=1
.param n_ct=1
.param n_g=1
.param n_x=1
.param n_zg=1
.param p_b0=1
.param p_b1=1
.param p_b2=1
.param p_b3=1
.param p_b4=1
.param p_b5=1
.param p_b6=1
.param p_b7=1
.param p_b8=1
.param p_b9=1
.param p_bh=1
.param p_bp=1
.param p_cb=-4.01
.param p_ct=1
.param p_g=1
.param p_x=1
.param p_zg=1
.param trk=0
.param trkb=0
.subckt bootstrap VIN G TRK TRKB VDDA VSS ct=1 cb=1 zg=1 x=1
vct ct VSS {ct}
vcb cb VSS {cb}
vzg zg VSS {zg}
vx x VSS {x}
.ends bootstrap
.subckt sample_dac VINP VINN TOPP TOPN VCM PHS PHT PHV VDDA VSS
xbootp VINP GP TRK TRKB VDDA VSS bootstrap ct={p_ct} cb={p_cb} zg={p_zg} x={p_x}
vgp gp VSS {p_g}
vbp9 bp9 VSS {p_b9}
vbp8 bp8 VSS {p_b8}
vbp7 bp7 VSS {p_b7}
vbp6 bp6 VSS {p_b6}
vbp5 bp5 VSS {p_b5}
vbp4 bp4 VSS {p_b4}
vbp3 bp3 VSS {p_b3}
vbp2 bp2 VSS {p_b2}
vbp1 bp1 VSS {p_b1}
vbp0 bp0 VSS {p_b0}
vbpp bpp VSS {p_bp}
vbph bph VSS {p_bh}
xbootn VINN GN TRK TRKB VDDA VSS bootstrap ct={n_ct} cb={n_cb} zg={n_zg} x={n_x}
vgn gn VSS {n_g}
vbn9 bn9 VSS {n_b9}
vbn8 bn8 VSS {n_b8}
vbn7 bn7 VSS {n_b7}
vbn6 bn6 VSS {n_b6}
vbn5 bn5 VSS {n_b5}
vbn4 bn4 VSS {n_b4}
vbn3 bn3 VSS {n_b3}
vbn2 bn2 VSS {n_b2}
vbn1 bn1 VSS {n_b1}
vbn0 bn0 VSS {n_b0}
vbnp bnp VSS {n_bp}
vbnh bnh VSS {n_bh}
vtrk trk VSS {trk}
vtrkb trkb VSS {trkb}
rtopp TOPP VSS 1k
rtopn TOPN VSS 1k
.ends sample_dac
