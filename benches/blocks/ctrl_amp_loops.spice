* ctrl_amp copy for the clamp loop bench, vlim split at MNL's gate and CE split at MPF1's gate
* The clamp_loops post compares it with build/xschem/ctrl_amp.spice, so a schematic change must be copied here.
.subckt ctrl_amp_loops avdd vss vre re ce ib ce_clamp vlim vlim_gate
XMN1A fa re tail vss sg13_hv_nmos w=40u l=4u ng=4 m=1
XMN1B fb vre tail vss sg13_hv_nmos w=40u l=4u ng=4 m=1
XMNT tail ib vss vss sg13_hv_nmos w=8u l=4u ng=2 m=1
XMNB ib ib vss vss sg13_hv_nmos w=4u l=4u ng=1 m=1
XMNP vbp ib vss vss sg13_hv_nmos w=2u l=4u ng=1 m=1
XMNC vcp ib vss vss sg13_hv_nmos w=2u l=4u ng=1 m=1
XMPB vbp vbp avdd avdd sg13_hv_pmos w=2u l=8u ng=1 m=1
XMPN vcn vbp avdd avdd sg13_hv_pmos w=2u l=8u ng=1 m=1
XMPCP vcp vcp avdd avdd sg13_hv_pmos w=2u l=8u ng=1 m=1
XMNCN vcn vcn vss vss sg13_hv_nmos w=1u l=12u ng=1 m=1
XMP1A fa vbp avdd avdd sg13_hv_pmos w=6u l=8u ng=2 m=1
XMP1B fb vbp avdd avdd sg13_hv_pmos w=6u l=8u ng=2 m=1
XMP2A da vcp fa avdd sg13_hv_pmos w=4u l=2u ng=1 m=1
XMP2B g vcp fb avdd sg13_hv_pmos w=4u l=2u ng=1 m=1
XMN4A da vcn na vss sg13_hv_nmos w=4u l=2u ng=1 m=1
XMN4B g vcn nb vss sg13_hv_nmos w=4u l=2u ng=1 m=1
XMN3A na da vss vss sg13_hv_nmos w=4u l=8u ng=1 m=1
XMN3B nb da vss vss sg13_hv_nmos w=4u l=8u ng=1 m=1
XMNO ce g sk vss sg13_hv_nmos w=20u l=2u ng=4 m=1
XMPO ce vbp avdd avdd sg13_hv_pmos w=16u l=8u ng=4 m=1
XCC cz vss cap_cmim w=25.8e-6 l=25.8e-6 m=1
XRZ g cz vss rhigh w=0.5e-6 l=24.6e-6 m=1 b=0
XCL cl vss cap_cmim w=100e-6 l=100e-6 m=1
XRL g cl vss rhigh w=0.5e-6 l=1235e-6 m=1 b=0
XMNL sk vlim_gate vss vss sg13_hv_nmos w=200u l=2u ng=100 m=1
XMNLR vlim vlim vss vss sg13_hv_nmos w=2u l=2u ng=1 m=1
XMPL vlim vbp avdd avdd sg13_hv_pmos w=4u l=8u ng=2 m=1
XCLG vlim vss cap_cmim w=20e-6 l=20e-6 m=1
XRF1 vre vfl vss rhigh w=0.5e-6 l=405e-6 m=1 b=0
XRF2 vfl vss vss rhigh w=0.5e-6 l=495e-6 m=1 b=0
XMPFT ft vbp avdd avdd sg13_hv_pmos w=2u l=8u ng=1 m=1
XMPF1 co ce_clamp ft avdd sg13_hv_pmos w=8u l=4u ng=2 m=1
XMPF2 cm vfl ft avdd sg13_hv_pmos w=8u l=4u ng=2 m=1
XMNF1 co cm vss vss sg13_hv_nmos w=2u l=8u ng=1 m=1
XMNF2 cm cm vss vss sg13_hv_nmos w=2u l=8u ng=1 m=1
XCF co vss cap_cmim w=30e-6 l=30e-6 m=1
XMNS sd co ce vss sg13_hv_nmos w=20u l=1u ng=2 m=1
XMPS sd sd avdd avdd sg13_hv_pmos w=20u l=1u ng=10 m=1
XMPK kb sd avdd avdd sg13_hv_pmos w=2u l=1u ng=1 m=1
XMNK kb kb vss vss sg13_hv_nmos w=2u l=2u ng=1 m=1
XMNK2 vlim kb vss vss sg13_hv_nmos w=2u l=2u ng=1 m=1
.ends
