* sample_dac: bootstrapped input switches, bottom-plate switches to VCM, top-plate switches and both arrays

* one side's bootstrap circuit: CT-CB charged to VDDA in hold, placed between VIN and G while TRK is high
* MIN and MZC sit in an isolated p-well tied to CB, so that their gate-to-bulk voltage stays at VDDA
.subckt bootstrap VIN G TRK TRKB VDDA VSS
XC CT CB sky130_fd_pr__cap_mim_m3_1 W=4.5 L=4.5 m=25
XMCT CT G VDDA CT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
XMSW G ZG CT CT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
XMZP ZG G CT CT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XMIN CB G VIN CB sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
XMZC ZG G CB CB sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XMZ ZG TRK CB VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XMCB CB TRKB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
XMG2 G VDDA X VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
XMG1 X TRKB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
.ends bootstrap

.subckt sample_dac VINP VINN TOPP TOPN VCM PHS PHT PHV VDDA VSS
xbootp VINP GP TRK TRKB VDDA VSS bootstrap
xbootn VINN GN TRK TRKB VDDA VSS bootstrap
xarrp TOPP BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BPP BPH VSS cdac_array
xarrn TOPN BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 BNP BNH VSS cdac_array

* input switches, width in proportion to the weight down to the minimum device
XMIP9 BP9 GP VINP VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5
XMIP8 BP8 GP VINP VSS sky130_fd_pr__nfet_g5v0d10v5 w=8.64 l=0.5
XMIP7 BP7 GP VINP VSS sky130_fd_pr__nfet_g5v0d10v5 w=4.6 l=0.5
XMIP6 BP6 GP VINP VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.44 l=0.5
XMIP5 BP5 GP VINP VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.36 l=0.5
XMIP4 BP4 GP VINP VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.68 l=0.5
XMIP3 BP3 GP VINP VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMIP2 BP2 GP VINP VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMIP1 BP1 GP VINP VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMIP0 BP0 GP VINP VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMIPP BPP GP VINP VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.08 l=0.5
XMIPH BPH GP VINP VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMIN9 BN9 GN VINN VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5
XMIN8 BN8 GN VINN VSS sky130_fd_pr__nfet_g5v0d10v5 w=8.64 l=0.5
XMIN7 BN7 GN VINN VSS sky130_fd_pr__nfet_g5v0d10v5 w=4.6 l=0.5
XMIN6 BN6 GN VINN VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.44 l=0.5
XMIN5 BN5 GN VINN VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.36 l=0.5
XMIN4 BN4 GN VINN VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.68 l=0.5
XMIN3 BN3 GN VINN VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMIN2 BN2 GN VINN VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMIN1 BN1 GN VINN VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMIN0 BN0 GN VINN VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMINP BNP GN VINN VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.08 l=0.5
XMINH BNH GN VINN VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5

* switches to VCM, transmission gates scaled the same way
XMVNP9 BP9 VCMN VCM VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5
XMVPP9 BP9 VCMP VCM VDDA sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5
XMVNP8 BP8 VCMN VCM VSS sky130_fd_pr__nfet_g5v0d10v5 w=4.32 l=0.5
XMVPP8 BP8 VCMP VCM VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8.64 l=0.5
XMVNP7 BP7 VCMN VCM VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.3 l=0.5
XMVPP7 BP7 VCMP VCM VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4.6 l=0.5
XMVNP6 BP6 VCMN VCM VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.22 l=0.5
XMVPP6 BP6 VCMP VCM VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2.44 l=0.5
XMVNP5 BP5 VCMN VCM VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.68 l=0.5
XMVPP5 BP5 VCMP VCM VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1.36 l=0.5
XMVNP4 BP4 VCMN VCM VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMVPP4 BP4 VCMP VCM VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.68 l=0.5
XMVNP3 BP3 VCMN VCM VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMVPP3 BP3 VCMP VCM VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
XMVNP2 BP2 VCMN VCM VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMVPP2 BP2 VCMP VCM VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
XMVNP1 BP1 VCMN VCM VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMVPP1 BP1 VCMP VCM VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
XMVNP0 BP0 VCMN VCM VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMVPP0 BP0 VCMP VCM VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
XMVNPP BPP VCMN VCM VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.54 l=0.5
XMVPPP BPP VCMP VCM VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1.08 l=0.5
XMVNPH BPH VCMN VCM VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMVPPH BPH VCMP VCM VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
XMVNN9 BN9 VCMN VCM VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5
XMVPN9 BN9 VCMP VCM VDDA sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5
XMVNN8 BN8 VCMN VCM VSS sky130_fd_pr__nfet_g5v0d10v5 w=4.32 l=0.5
XMVPN8 BN8 VCMP VCM VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8.64 l=0.5
XMVNN7 BN7 VCMN VCM VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.3 l=0.5
XMVPN7 BN7 VCMP VCM VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4.6 l=0.5
XMVNN6 BN6 VCMN VCM VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.22 l=0.5
XMVPN6 BN6 VCMP VCM VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2.44 l=0.5
XMVNN5 BN5 VCMN VCM VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.68 l=0.5
XMVPN5 BN5 VCMP VCM VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1.36 l=0.5
XMVNN4 BN4 VCMN VCM VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMVPN4 BN4 VCMP VCM VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.68 l=0.5
XMVNN3 BN3 VCMN VCM VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMVPN3 BN3 VCMP VCM VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
XMVNN2 BN2 VCMN VCM VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMVPN2 BN2 VCMP VCM VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
XMVNN1 BN1 VCMN VCM VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMVPN1 BN1 VCMP VCM VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
XMVNN0 BN0 VCMN VCM VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMVPN0 BN0 VCMP VCM VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
XMVNNP BNP VCMN VCM VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.54 l=0.5
XMVPNP BNP VCMP VCM VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1.08 l=0.5
XMVNNH BNH VCMN VCM VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMVPNH BNH VCMP VCM VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5

* top-plate switches: one between the plates carries the differential current, two small ones to VCM
XMTN TOPP TSN TOPN VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1
XMTP TOPP TSP TOPN VDDA sky130_fd_pr__pfet_g5v0d10v5 w=32 l=1
XMTPN TOPP TSN VCM VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1
XMTPP TOPP TSP VCM VDDA sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1
XMTNN TOPN TSN VCM VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1
XMTNP TOPN TSP VCM VDDA sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1

* phase drivers, an inverter for the complement and one for the buffered phase
XDS1N TSP PHS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
XDS1P TSP PHS VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
XDS2N TSN TSP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
XDS2P TSN TSP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5
XDV1N VCMP PHV VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
XDV1P VCMP PHV VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
XDV2N VCMN VCMP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
XDV2P VCMN VCMP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5
XDT1N TRKB PHT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
XDT1P TRKB PHT VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
XDT2N TRK TRKB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
XDT2P TRK TRKB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
.ends sample_dac
