* A TG latch composed from pieces (the traditional latch of dlxtp_1, as pieces)
.subckt tc_comp_latch D GATE VGND VNB VPB VPWR Q
XCK GATE VGND VNB VPB VPWR GN tc_p_inv
XT1 D N1 GATE GN VGND VNB VPB VPWR tc_p_tg
XI1 N1 VGND VNB VPB VPWR N2 tc_p_inv
XI2 N2 VGND VNB VPB VPWR N3 tc_p_inv
XT2 N3 N1 GN GATE VGND VNB VPB VPWR tc_p_tg
XQ N2 VGND VNB VPB VPWR Q tc_p_inv
.ends
