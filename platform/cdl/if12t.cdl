* if12t standard cells: CDL for ORFS (CDL_FILE), written by
* `python3 -m idealfold.platform cdl` from tests/cases/schematics; do not edit.
.SUBCKT if12t__aoi211_1 A1 A2 B1 C1 VGND VNB VPB VPWR Y
*.PININFO A1:I A2:I B1:I C1:I VGND:B VNB:B VPB:B VPWR:B Y:O
Mpc1 m2 C1 Y VPB sky130_fd_pr__pfet_01v8 W=1.7u L=0.15u
Mpb1 m1 B1 m2 VPB sky130_fd_pr__pfet_01v8 W=1.7u L=0.15u
Mpa2 VPWR A2 m1 VPB sky130_fd_pr__pfet_01v8 W=1.7u L=0.15u
Mpa1 VPWR A1 m1 VPB sky130_fd_pr__pfet_01v8 W=1.7u L=0.15u
Mnc1 VGND C1 Y VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
Mnb1 VGND B1 Y VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
Mna2 VGND A2 sa VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
Mna1 sa A1 Y VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
.ENDS if12t__aoi211_1

.SUBCKT if12t__aoi21_1 A1 A2 B1 VGND VNB VPB VPWR Y
*.PININFO A1:I A2:I B1:I VGND:B VNB:B VPB:B VPWR:B Y:O
Mpb1 mid B1 Y VPB sky130_fd_pr__pfet_01v8 W=1.29u L=0.15u
Mpa2 VPWR A2 mid VPB sky130_fd_pr__pfet_01v8 W=1.29u L=0.15u
Mpa1 VPWR A1 mid VPB sky130_fd_pr__pfet_01v8 W=1.29u L=0.15u
Mnb1 VGND B1 Y VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
Mna2 VGND A2 sa VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
Mna1 sa A1 Y VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
.ENDS if12t__aoi21_1

.SUBCKT if12t__aoi22_1 A1 A2 B1 B2 VGND VNB VPB VPWR Y
*.PININFO A1:I A2:I B1:I B2:I VGND:B VNB:B VPB:B VPWR:B Y:O
Mpb2 mid B2 Y VPB sky130_fd_pr__pfet_01v8 W=1.72u L=0.15u
Mpb1 mid B1 Y VPB sky130_fd_pr__pfet_01v8 W=1.72u L=0.15u
Mpa2 VPWR A2 mid VPB sky130_fd_pr__pfet_01v8 W=1.72u L=0.15u
Mpa1 VPWR A1 mid VPB sky130_fd_pr__pfet_01v8 W=1.72u L=0.15u
Mnb2 VGND B2 sb VNB sky130_fd_pr__nfet_01v8 W=0.59u L=0.15u
Mnb1 sb B1 Y VNB sky130_fd_pr__nfet_01v8 W=0.59u L=0.15u
Mna2 VGND A2 sa VNB sky130_fd_pr__nfet_01v8 W=0.59u L=0.15u
Mna1 sa A1 Y VNB sky130_fd_pr__nfet_01v8 W=0.59u L=0.15u
.ENDS if12t__aoi22_1

.SUBCKT if12t__buf_2 A VGND VNB VPB VPWR X
*.PININFO A:I VGND:B VNB:B VPB:B VPWR:B X:O
Mout_pu VPWR nb X VPB sky130_fd_pr__pfet_01v8 W=2.52u L=0.15u
Mout_pd VGND nb X VNB sky130_fd_pr__nfet_01v8 W=1u L=0.15u
Min_pu VPWR A nb VPB sky130_fd_pr__pfet_01v8 W=1.26u L=0.15u
Min_pd VGND A nb VNB sky130_fd_pr__nfet_01v8 W=0.5u L=0.15u
.ENDS if12t__buf_2

.SUBCKT if12t__buf_4 A VGND VNB VPB VPWR X
*.PININFO A:I VGND:B VNB:B VPB:B VPWR:B X:O
Mout_pu VPWR nb X VPB sky130_fd_pr__pfet_01v8 W=5.04u L=0.15u
Mout_pd VGND nb X VNB sky130_fd_pr__nfet_01v8 W=2u L=0.15u
Min_pu VPWR A nb VPB sky130_fd_pr__pfet_01v8 W=2.52u L=0.15u
Min_pd VGND A nb VNB sky130_fd_pr__nfet_01v8 W=1u L=0.15u
.ENDS if12t__buf_4

.SUBCKT if12t__buf_8 A VGND VNB VPB VPWR X
*.PININFO A:I VGND:B VNB:B VPB:B VPWR:B X:O
Mout_pu VPWR nb X VPB sky130_fd_pr__pfet_01v8 W=10.08u L=0.15u
Mout_pd VGND nb X VNB sky130_fd_pr__nfet_01v8 W=4u L=0.15u
Min_pu VPWR A nb VPB sky130_fd_pr__pfet_01v8 W=5.04u L=0.15u
Min_pd VGND A nb VNB sky130_fd_pr__nfet_01v8 W=2u L=0.15u
.ENDS if12t__buf_8

.SUBCKT if12t__clkbuf_1 A VGND VNB VPB VPWR X
*.PININFO A:I VGND:B VNB:B VPB:B VPWR:B X:O
Mo_up VPWR mid X VPB sky130_fd_pr__pfet_01v8 W=1.08u L=0.15u
Mo_dn VGND mid X VNB sky130_fd_pr__nfet_01v8 W=0.5u L=0.15u
Mi_up VPWR A mid VPB sky130_fd_pr__pfet_01v8 W=1.08u L=0.15u
Mi_dn VGND A mid VNB sky130_fd_pr__nfet_01v8 W=0.5u L=0.15u
.ENDS if12t__clkbuf_1

.SUBCKT if12t__clkbuf_2 A VGND VNB VPB VPWR X
*.PININFO A:I VGND:B VNB:B VPB:B VPWR:B X:O
Mo_up VPWR mid X VPB sky130_fd_pr__pfet_01v8 W=2.28u L=0.15u
Mo_dn VGND mid X VNB sky130_fd_pr__nfet_01v8 W=1u L=0.15u
Mi_up VPWR A mid VPB sky130_fd_pr__pfet_01v8 W=1.26u L=0.15u
Mi_dn VGND A mid VNB sky130_fd_pr__nfet_01v8 W=0.5u L=0.15u
.ENDS if12t__clkbuf_2

.SUBCKT if12t__clkbuf_4 A VGND VNB VPB VPWR X
*.PININFO A:I VGND:B VNB:B VPB:B VPWR:B X:O
Mo_up VPWR mid X VPB sky130_fd_pr__pfet_01v8 W=3.99u L=0.15u
Mo_dn VGND mid X VNB sky130_fd_pr__nfet_01v8 W=2u L=0.15u
Mi_up VPWR A mid VPB sky130_fd_pr__pfet_01v8 W=2.52u L=0.15u
Mi_dn VGND A mid VNB sky130_fd_pr__nfet_01v8 W=1u L=0.15u
.ENDS if12t__clkbuf_4

.SUBCKT if12t__clkbuf_8 A VGND VNB VPB VPWR X
*.PININFO A:I VGND:B VNB:B VPB:B VPWR:B X:O
Mo_up VPWR mid X VPB sky130_fd_pr__pfet_01v8 W=7.14u L=0.15u
Mo_dn VGND mid X VNB sky130_fd_pr__nfet_01v8 W=4u L=0.15u
Mi_up VPWR A mid VPB sky130_fd_pr__pfet_01v8 W=5.04u L=0.15u
Mi_dn VGND A mid VNB sky130_fd_pr__nfet_01v8 W=2u L=0.15u
.ENDS if12t__clkbuf_8

.SUBCKT if12t__clkinv_1 A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:B VNB:B VPB:B VPWR:B Y:O
Mup VPWR A Y VPB sky130_fd_pr__pfet_01v8 W=1.26u L=0.15u
Mdn VGND A Y VNB sky130_fd_pr__nfet_01v8 W=0.5u L=0.15u
.ENDS if12t__clkinv_1

.SUBCKT if12t__clkinv_2 A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:B VNB:B VPB:B VPWR:B Y:O
Mup VPWR A Y VPB sky130_fd_pr__pfet_01v8 W=2.52u L=0.15u
Mdn VGND A Y VNB sky130_fd_pr__nfet_01v8 W=0.93u L=0.15u
.ENDS if12t__clkinv_2

.SUBCKT if12t__clkinv_4 A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:B VNB:B VPB:B VPWR:B Y:O
Mup VPWR A Y VPB sky130_fd_pr__pfet_01v8 W=5.04u L=0.15u
Mdn VGND A Y VNB sky130_fd_pr__nfet_01v8 W=1.7u L=0.15u
.ENDS if12t__clkinv_4

.SUBCKT if12t__conb_1 VGND VNB VPB VPWR HI LO
*.PININFO VGND:B VNB:B VPB:B VPWR:B HI:O LO:O
Mtlo VGND HI LO VNB sky130_fd_pr__nfet_01v8 W=0.5u L=0.15u
Mthi VPWR LO HI VPB sky130_fd_pr__pfet_01v8 W=1.26u L=0.15u
.ENDS if12t__conb_1

.SUBCKT if12t__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
*.PININFO CLK:I D:I RESET_B:I VGND:B VNB:B VPB:B VPWR:B Q:O
Mc1p ckb CLK VPWR VPB sky130_fd_pr__pfet_01v8 W=1.26u L=0.15u
Mc1n ckb CLK VGND VNB sky130_fd_pr__nfet_01v8 W=0.5u L=0.15u
Mc2p ck ckb VPWR VPB sky130_fd_pr__pfet_01v8 W=1.26u L=0.15u
Mc2n ck ckb VGND VNB sky130_fd_pr__nfet_01v8 W=0.5u L=0.15u
Mdp db D VPWR VPB sky130_fd_pr__pfet_01v8 W=1.26u L=0.15u
Mdn db D VGND VNB sky130_fd_pr__nfet_01v8 W=0.5u L=0.15u
Mm1p VPWR db ma_p VPB sky130_fd_pr__pfet_01v8 W=1.38u L=0.15u
Mm2p ma_p ck ma VPB sky130_fd_pr__pfet_01v8 W=1.38u L=0.15u
Mm2n ma ckb ma_n VNB sky130_fd_pr__nfet_01v8 W=0.83u L=0.15u
Mm1n ma_n db VGND VNB sky130_fd_pr__nfet_01v8 W=0.83u L=0.15u
Mm3p mq ma VPWR VPB sky130_fd_pr__pfet_01v8 W=1.26u L=0.15u
Mm6p mq RESET_B VPWR VPB sky130_fd_pr__pfet_01v8 W=1.26u L=0.15u
Mm3n mq ma mr_n VNB sky130_fd_pr__nfet_01v8 W=0.83u L=0.15u
Mm6n mr_n RESET_B VGND VNB sky130_fd_pr__nfet_01v8 W=0.83u L=0.15u
Mm4p VPWR mq mk_p VPB sky130_fd_pr__pfet_01v8 W=1.38u L=0.15u
Mm5p mk_p ckb ma VPB sky130_fd_pr__pfet_01v8 W=1.38u L=0.15u
Mm5n ma ck mk_n VNB sky130_fd_pr__nfet_01v8 W=0.83u L=0.15u
Mm4n mk_n mq VGND VNB sky130_fd_pr__nfet_01v8 W=0.83u L=0.15u
Ms1p VPWR mq sa_p VPB sky130_fd_pr__pfet_01v8 W=1.38u L=0.15u
Ms2p sa_p ckb sa VPB sky130_fd_pr__pfet_01v8 W=1.38u L=0.15u
Ms2n sa ck sa_n VNB sky130_fd_pr__nfet_01v8 W=0.83u L=0.15u
Ms1n sa_n mq VGND VNB sky130_fd_pr__nfet_01v8 W=0.83u L=0.15u
Ms3p sq sa VPWR VPB sky130_fd_pr__pfet_01v8 W=1.26u L=0.15u
Ms6p sq RESET_B VPWR VPB sky130_fd_pr__pfet_01v8 W=1.26u L=0.15u
Ms3n sq sa sr_n VNB sky130_fd_pr__nfet_01v8 W=0.83u L=0.15u
Ms6n sr_n RESET_B VGND VNB sky130_fd_pr__nfet_01v8 W=0.83u L=0.15u
Ms4p VPWR sq sk_p VPB sky130_fd_pr__pfet_01v8 W=1.38u L=0.15u
Ms5p sk_p ck sa VPB sky130_fd_pr__pfet_01v8 W=1.38u L=0.15u
Ms5n sa ckb sk_n VNB sky130_fd_pr__nfet_01v8 W=0.83u L=0.15u
Ms4n sk_n sq VGND VNB sky130_fd_pr__nfet_01v8 W=0.83u L=0.15u
Mqp Q sq VPWR VPB sky130_fd_pr__pfet_01v8 W=1.26u L=0.15u
Mqn Q sq VGND VNB sky130_fd_pr__nfet_01v8 W=0.5u L=0.15u
.ENDS if12t__dfrtp_1

.SUBCKT if12t__dfrtp_2 CLK D RESET_B VGND VNB VPB VPWR Q
*.PININFO CLK:I D:I RESET_B:I VGND:B VNB:B VPB:B VPWR:B Q:O
Mc1p ckb CLK VPWR VPB sky130_fd_pr__pfet_01v8 W=1.26u L=0.15u
Mc1n ckb CLK VGND VNB sky130_fd_pr__nfet_01v8 W=0.5u L=0.15u
Mc2p ck ckb VPWR VPB sky130_fd_pr__pfet_01v8 W=1.26u L=0.15u
Mc2n ck ckb VGND VNB sky130_fd_pr__nfet_01v8 W=0.5u L=0.15u
Mdp db D VPWR VPB sky130_fd_pr__pfet_01v8 W=1.26u L=0.15u
Mdn db D VGND VNB sky130_fd_pr__nfet_01v8 W=0.5u L=0.15u
Mm1p VPWR db ma_p VPB sky130_fd_pr__pfet_01v8 W=1.38u L=0.15u
Mm2p ma_p ck ma VPB sky130_fd_pr__pfet_01v8 W=1.38u L=0.15u
Mm2n ma ckb ma_n VNB sky130_fd_pr__nfet_01v8 W=0.83u L=0.15u
Mm1n ma_n db VGND VNB sky130_fd_pr__nfet_01v8 W=0.83u L=0.15u
Mm3p mq ma VPWR VPB sky130_fd_pr__pfet_01v8 W=1.26u L=0.15u
Mm6p mq RESET_B VPWR VPB sky130_fd_pr__pfet_01v8 W=1.26u L=0.15u
Mm3n mq ma mr_n VNB sky130_fd_pr__nfet_01v8 W=0.83u L=0.15u
Mm6n mr_n RESET_B VGND VNB sky130_fd_pr__nfet_01v8 W=0.83u L=0.15u
Mm4p VPWR mq mk_p VPB sky130_fd_pr__pfet_01v8 W=1.38u L=0.15u
Mm5p mk_p ckb ma VPB sky130_fd_pr__pfet_01v8 W=1.38u L=0.15u
Mm5n ma ck mk_n VNB sky130_fd_pr__nfet_01v8 W=0.83u L=0.15u
Mm4n mk_n mq VGND VNB sky130_fd_pr__nfet_01v8 W=0.83u L=0.15u
Ms1p VPWR mq sa_p VPB sky130_fd_pr__pfet_01v8 W=1.38u L=0.15u
Ms2p sa_p ckb sa VPB sky130_fd_pr__pfet_01v8 W=1.38u L=0.15u
Ms2n sa ck sa_n VNB sky130_fd_pr__nfet_01v8 W=0.83u L=0.15u
Ms1n sa_n mq VGND VNB sky130_fd_pr__nfet_01v8 W=0.83u L=0.15u
Ms3p sq sa VPWR VPB sky130_fd_pr__pfet_01v8 W=1.26u L=0.15u
Ms6p sq RESET_B VPWR VPB sky130_fd_pr__pfet_01v8 W=1.26u L=0.15u
Ms3n sq sa sr_n VNB sky130_fd_pr__nfet_01v8 W=0.83u L=0.15u
Ms6n sr_n RESET_B VGND VNB sky130_fd_pr__nfet_01v8 W=0.83u L=0.15u
Ms4p VPWR sq sk_p VPB sky130_fd_pr__pfet_01v8 W=1.38u L=0.15u
Ms5p sk_p ck sa VPB sky130_fd_pr__pfet_01v8 W=1.38u L=0.15u
Ms5n sa ckb sk_n VNB sky130_fd_pr__nfet_01v8 W=0.83u L=0.15u
Ms4n sk_n sq VGND VNB sky130_fd_pr__nfet_01v8 W=0.83u L=0.15u
Mqp Q sq VPWR VPB sky130_fd_pr__pfet_01v8 W=2.52u L=0.15u
Mqn Q sq VGND VNB sky130_fd_pr__nfet_01v8 W=1u L=0.15u
.ENDS if12t__dfrtp_2

.SUBCKT if12t__dfstp_1 CLK D SET_B VGND VNB VPB VPWR Q
*.PININFO CLK:I D:I SET_B:I VGND:B VNB:B VPB:B VPWR:B Q:O
Mc1p ckb CLK VPWR VPB sky130_fd_pr__pfet_01v8 W=1.26u L=0.15u
Mc1n ckb CLK VGND VNB sky130_fd_pr__nfet_01v8 W=0.5u L=0.15u
Mc2p ck ckb VPWR VPB sky130_fd_pr__pfet_01v8 W=1.26u L=0.15u
Mc2n ck ckb VGND VNB sky130_fd_pr__nfet_01v8 W=0.5u L=0.15u
Mm1p VPWR D ma_p VPB sky130_fd_pr__pfet_01v8 W=1.38u L=0.15u
Mm2p ma_p ck ma VPB sky130_fd_pr__pfet_01v8 W=1.38u L=0.15u
Mm2n ma ckb ma_n VNB sky130_fd_pr__nfet_01v8 W=0.83u L=0.15u
Mm1n ma_n D VGND VNB sky130_fd_pr__nfet_01v8 W=0.83u L=0.15u
Mm3p mq ma VPWR VPB sky130_fd_pr__pfet_01v8 W=1.26u L=0.15u
Mm6p mq SET_B VPWR VPB sky130_fd_pr__pfet_01v8 W=1.26u L=0.15u
Mm3n mq ma mr_n VNB sky130_fd_pr__nfet_01v8 W=0.83u L=0.15u
Mm6n mr_n SET_B VGND VNB sky130_fd_pr__nfet_01v8 W=0.83u L=0.15u
Mm4p VPWR mq mk_p VPB sky130_fd_pr__pfet_01v8 W=1.38u L=0.15u
Mm5p mk_p ckb ma VPB sky130_fd_pr__pfet_01v8 W=1.38u L=0.15u
Mm5n ma ck mk_n VNB sky130_fd_pr__nfet_01v8 W=0.83u L=0.15u
Mm4n mk_n mq VGND VNB sky130_fd_pr__nfet_01v8 W=0.83u L=0.15u
Ms1p VPWR mq sa_p VPB sky130_fd_pr__pfet_01v8 W=1.38u L=0.15u
Ms2p sa_p ckb sa VPB sky130_fd_pr__pfet_01v8 W=1.38u L=0.15u
Ms2n sa ck sa_n VNB sky130_fd_pr__nfet_01v8 W=0.83u L=0.15u
Ms1n sa_n mq VGND VNB sky130_fd_pr__nfet_01v8 W=0.83u L=0.15u
Ms3p sq sa VPWR VPB sky130_fd_pr__pfet_01v8 W=1.26u L=0.15u
Ms6p sq SET_B VPWR VPB sky130_fd_pr__pfet_01v8 W=1.26u L=0.15u
Ms3n sq sa sr_n VNB sky130_fd_pr__nfet_01v8 W=0.83u L=0.15u
Ms6n sr_n SET_B VGND VNB sky130_fd_pr__nfet_01v8 W=0.83u L=0.15u
Ms4p VPWR sq sk_p VPB sky130_fd_pr__pfet_01v8 W=1.38u L=0.15u
Ms5p sk_p ck sa VPB sky130_fd_pr__pfet_01v8 W=1.38u L=0.15u
Ms5n sa ckb sk_n VNB sky130_fd_pr__nfet_01v8 W=0.83u L=0.15u
Ms4n sk_n sq VGND VNB sky130_fd_pr__nfet_01v8 W=0.83u L=0.15u
Mo1p qb sq VPWR VPB sky130_fd_pr__pfet_01v8 W=1.26u L=0.15u
Mo1n qb sq VGND VNB sky130_fd_pr__nfet_01v8 W=0.5u L=0.15u
Mqp Q qb VPWR VPB sky130_fd_pr__pfet_01v8 W=1.26u L=0.15u
Mqn Q qb VGND VNB sky130_fd_pr__nfet_01v8 W=0.5u L=0.15u
.ENDS if12t__dfstp_1

.SUBCKT if12t__dfxtp_1 CLK D VGND VNB VPB VPWR Q
*.PININFO CLK:I D:I VGND:B VNB:B VPB:B VPWR:B Q:O
Mc1p ckb CLK VPWR VPB sky130_fd_pr__pfet_01v8 W=1.26u L=0.15u
Mc1n ckb CLK VGND VNB sky130_fd_pr__nfet_01v8 W=0.5u L=0.15u
Mc2p ck ckb VPWR VPB sky130_fd_pr__pfet_01v8 W=1.26u L=0.15u
Mc2n ck ckb VGND VNB sky130_fd_pr__nfet_01v8 W=0.5u L=0.15u
Mdp db D VPWR VPB sky130_fd_pr__pfet_01v8 W=1.26u L=0.15u
Mdn db D VGND VNB sky130_fd_pr__nfet_01v8 W=0.5u L=0.15u
Mm1p VPWR db ma_p VPB sky130_fd_pr__pfet_01v8 W=1.38u L=0.15u
Mm2p ma_p ck ma VPB sky130_fd_pr__pfet_01v8 W=1.38u L=0.15u
Mm2n ma ckb ma_n VNB sky130_fd_pr__nfet_01v8 W=0.83u L=0.15u
Mm1n ma_n db VGND VNB sky130_fd_pr__nfet_01v8 W=0.83u L=0.15u
Mm3p mq ma VPWR VPB sky130_fd_pr__pfet_01v8 W=1.26u L=0.15u
Mm3n mq ma VGND VNB sky130_fd_pr__nfet_01v8 W=0.5u L=0.15u
Mm4p VPWR mq mk_p VPB sky130_fd_pr__pfet_01v8 W=1.38u L=0.15u
Mm5p mk_p ckb ma VPB sky130_fd_pr__pfet_01v8 W=1.38u L=0.15u
Mm5n ma ck mk_n VNB sky130_fd_pr__nfet_01v8 W=0.83u L=0.15u
Mm4n mk_n mq VGND VNB sky130_fd_pr__nfet_01v8 W=0.83u L=0.15u
Ms1p VPWR mq sa_p VPB sky130_fd_pr__pfet_01v8 W=1.38u L=0.15u
Ms2p sa_p ckb sa VPB sky130_fd_pr__pfet_01v8 W=1.38u L=0.15u
Ms2n sa ck sa_n VNB sky130_fd_pr__nfet_01v8 W=0.83u L=0.15u
Ms1n sa_n mq VGND VNB sky130_fd_pr__nfet_01v8 W=0.83u L=0.15u
Ms3p sq sa VPWR VPB sky130_fd_pr__pfet_01v8 W=1.26u L=0.15u
Ms3n sq sa VGND VNB sky130_fd_pr__nfet_01v8 W=0.5u L=0.15u
Ms4p VPWR sq sk_p VPB sky130_fd_pr__pfet_01v8 W=1.38u L=0.15u
Ms5p sk_p ck sa VPB sky130_fd_pr__pfet_01v8 W=1.38u L=0.15u
Ms5n sa ckb sk_n VNB sky130_fd_pr__nfet_01v8 W=0.83u L=0.15u
Ms4n sk_n sq VGND VNB sky130_fd_pr__nfet_01v8 W=0.83u L=0.15u
Mqp Q sq VPWR VPB sky130_fd_pr__pfet_01v8 W=1.26u L=0.15u
Mqn Q sq VGND VNB sky130_fd_pr__nfet_01v8 W=0.5u L=0.15u
.ENDS if12t__dfxtp_1

.SUBCKT if12t__dfxtp_2 CLK D VGND VNB VPB VPWR Q
*.PININFO CLK:I D:I VGND:B VNB:B VPB:B VPWR:B Q:O
Mc1p ckb CLK VPWR VPB sky130_fd_pr__pfet_01v8 W=1.26u L=0.15u
Mc1n ckb CLK VGND VNB sky130_fd_pr__nfet_01v8 W=0.5u L=0.15u
Mc2p ck ckb VPWR VPB sky130_fd_pr__pfet_01v8 W=1.26u L=0.15u
Mc2n ck ckb VGND VNB sky130_fd_pr__nfet_01v8 W=0.5u L=0.15u
Mdp db D VPWR VPB sky130_fd_pr__pfet_01v8 W=1.26u L=0.15u
Mdn db D VGND VNB sky130_fd_pr__nfet_01v8 W=0.5u L=0.15u
Mm1p VPWR db ma_p VPB sky130_fd_pr__pfet_01v8 W=1.38u L=0.15u
Mm2p ma_p ck ma VPB sky130_fd_pr__pfet_01v8 W=1.38u L=0.15u
Mm2n ma ckb ma_n VNB sky130_fd_pr__nfet_01v8 W=0.83u L=0.15u
Mm1n ma_n db VGND VNB sky130_fd_pr__nfet_01v8 W=0.83u L=0.15u
Mm3p mq ma VPWR VPB sky130_fd_pr__pfet_01v8 W=1.26u L=0.15u
Mm3n mq ma VGND VNB sky130_fd_pr__nfet_01v8 W=0.5u L=0.15u
Mm4p VPWR mq mk_p VPB sky130_fd_pr__pfet_01v8 W=1.38u L=0.15u
Mm5p mk_p ckb ma VPB sky130_fd_pr__pfet_01v8 W=1.38u L=0.15u
Mm5n ma ck mk_n VNB sky130_fd_pr__nfet_01v8 W=0.83u L=0.15u
Mm4n mk_n mq VGND VNB sky130_fd_pr__nfet_01v8 W=0.83u L=0.15u
Ms1p VPWR mq sa_p VPB sky130_fd_pr__pfet_01v8 W=1.38u L=0.15u
Ms2p sa_p ckb sa VPB sky130_fd_pr__pfet_01v8 W=1.38u L=0.15u
Ms2n sa ck sa_n VNB sky130_fd_pr__nfet_01v8 W=0.83u L=0.15u
Ms1n sa_n mq VGND VNB sky130_fd_pr__nfet_01v8 W=0.83u L=0.15u
Ms3p sq sa VPWR VPB sky130_fd_pr__pfet_01v8 W=1.26u L=0.15u
Ms3n sq sa VGND VNB sky130_fd_pr__nfet_01v8 W=0.5u L=0.15u
Ms4p VPWR sq sk_p VPB sky130_fd_pr__pfet_01v8 W=1.38u L=0.15u
Ms5p sk_p ck sa VPB sky130_fd_pr__pfet_01v8 W=1.38u L=0.15u
Ms5n sa ckb sk_n VNB sky130_fd_pr__nfet_01v8 W=0.83u L=0.15u
Ms4n sk_n sq VGND VNB sky130_fd_pr__nfet_01v8 W=0.83u L=0.15u
Mqp Q sq VPWR VPB sky130_fd_pr__pfet_01v8 W=2.52u L=0.15u
Mqn Q sq VGND VNB sky130_fd_pr__nfet_01v8 W=1u L=0.15u
.ENDS if12t__dfxtp_2

.SUBCKT if12t__diode_2 DIODE VGND VNB VPB VPWR
*.PININFO DIODE:I VGND:B VNB:B VPB:B VPWR:B
Dant VNB DIODE sky130_fd_pr__diode_pw2nd_05v5 area=0.4928p pj=3.33u
.ENDS if12t__diode_2

.SUBCKT if12t__dlxtp_1 D GATE VGND VNB VPB VPWR Q
*.PININFO D:I GATE:I VGND:B VNB:B VPB:B VPWR:B Q:O
MCKI_P gn GATE VPWR VPB sky130_fd_pr__pfet_01v8 W=1.26u L=0.15u
MCKI_N gn GATE VGND VNB sky130_fd_pr__nfet_01v8 W=0.5u L=0.15u
MTG1_N D GATE n1 VNB sky130_fd_pr__nfet_01v8 W=0.5u L=0.15u
MTG1_P D gn n1 VPB sky130_fd_pr__pfet_01v8 W=1.26u L=0.15u
MI1_P n2 n1 VPWR VPB sky130_fd_pr__pfet_01v8 W=1.26u L=0.15u
MI1_N n2 n1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.5u L=0.15u
MI2_P n3 n2 VPWR VPB sky130_fd_pr__pfet_01v8 W=1.26u L=0.15u
MI2_N n3 n2 VGND VNB sky130_fd_pr__nfet_01v8 W=0.5u L=0.15u
MTG2_N n3 gn n1 VNB sky130_fd_pr__nfet_01v8 W=0.5u L=0.15u
MTG2_P n3 GATE n1 VPB sky130_fd_pr__pfet_01v8 W=1.26u L=0.15u
MOUT_P Q n2 VPWR VPB sky130_fd_pr__pfet_01v8 W=1.26u L=0.15u
MOUT_N Q n2 VGND VNB sky130_fd_pr__nfet_01v8 W=0.5u L=0.15u
.ENDS if12t__dlxtp_1

.SUBCKT if12t__dlygate4sd3_1 A VGND VNB VPB VPWR X
*.PININFO A:I VGND:B VNB:B VPB:B VPWR:B X:O
Ma_p VPWR A na VPB sky130_fd_pr__pfet_01v8 W=1.26u L=0.15u
Ma_n VGND A na VNB sky130_fd_pr__nfet_01v8 W=0.5u L=0.15u
Mb_p1 VPWR na bp1 VPB sky130_fd_pr__pfet_01v8 W=0.42u L=0.15u
Mb_p2 bp1 na bp2 VPB sky130_fd_pr__pfet_01v8 W=0.42u L=0.15u
Mb_p3 bp2 na b VPB sky130_fd_pr__pfet_01v8 W=0.42u L=0.15u
Mb_n1 VGND na bn1 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
Mb_n2 bn1 na bn2 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
Mb_n3 bn2 na b VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
Mc_p1 VPWR b cp1 VPB sky130_fd_pr__pfet_01v8 W=0.42u L=0.15u
Mc_p2 cp1 b cp2 VPB sky130_fd_pr__pfet_01v8 W=0.42u L=0.15u
Mc_p3 cp2 b c VPB sky130_fd_pr__pfet_01v8 W=0.42u L=0.15u
Mc_n1 VGND b cn1 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
Mc_n2 cn1 b cn2 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
Mc_n3 cn2 b c VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
Mx_p VPWR c X VPB sky130_fd_pr__pfet_01v8 W=1.26u L=0.15u
Mx_n VGND c X VNB sky130_fd_pr__nfet_01v8 W=0.5u L=0.15u
.ENDS if12t__dlygate4sd3_1

.SUBCKT if12t__edfxtp_1 CLK D DE VGND VNB VPB VPWR Q
*.PININFO CLK:I D:I DE:I VGND:B VNB:B VPB:B VPWR:B Q:O
Mc1p ckb CLK VPWR VPB sky130_fd_pr__pfet_01v8 W=1.26u L=0.15u
Mc1n ckb CLK VGND VNB sky130_fd_pr__nfet_01v8 W=0.5u L=0.15u
Mc2p ck ckb VPWR VPB sky130_fd_pr__pfet_01v8 W=1.26u L=0.15u
Mc2n ck ckb VGND VNB sky130_fd_pr__nfet_01v8 W=0.5u L=0.15u
Me0p deb DE VPWR VPB sky130_fd_pr__pfet_01v8 W=1.26u L=0.15u
Me0n deb DE VGND VNB sky130_fd_pr__nfet_01v8 W=0.5u L=0.15u
Me1p VPWR D e1_p VPB sky130_fd_pr__pfet_01v8 W=1.38u L=0.15u
Me2p e1_p deb db VPB sky130_fd_pr__pfet_01v8 W=1.38u L=0.15u
Me2n db DE e1_n VNB sky130_fd_pr__nfet_01v8 W=0.83u L=0.15u
Me1n e1_n D VGND VNB sky130_fd_pr__nfet_01v8 W=0.83u L=0.15u
Me3p VPWR Q e3_p VPB sky130_fd_pr__pfet_01v8 W=1.38u L=0.15u
Me4p e3_p DE db VPB sky130_fd_pr__pfet_01v8 W=1.38u L=0.15u
Me4n db deb e3_n VNB sky130_fd_pr__nfet_01v8 W=0.83u L=0.15u
Me3n e3_n Q VGND VNB sky130_fd_pr__nfet_01v8 W=0.83u L=0.15u
Mm1p VPWR db ma_p VPB sky130_fd_pr__pfet_01v8 W=1.38u L=0.15u
Mm2p ma_p ck ma VPB sky130_fd_pr__pfet_01v8 W=1.38u L=0.15u
Mm2n ma ckb ma_n VNB sky130_fd_pr__nfet_01v8 W=0.83u L=0.15u
Mm1n ma_n db VGND VNB sky130_fd_pr__nfet_01v8 W=0.83u L=0.15u
Mm3p mq ma VPWR VPB sky130_fd_pr__pfet_01v8 W=1.26u L=0.15u
Mm3n mq ma VGND VNB sky130_fd_pr__nfet_01v8 W=0.5u L=0.15u
Mm4p VPWR mq mk_p VPB sky130_fd_pr__pfet_01v8 W=1.38u L=0.15u
Mm5p mk_p ckb ma VPB sky130_fd_pr__pfet_01v8 W=1.38u L=0.15u
Mm5n ma ck mk_n VNB sky130_fd_pr__nfet_01v8 W=0.83u L=0.15u
Mm4n mk_n mq VGND VNB sky130_fd_pr__nfet_01v8 W=0.83u L=0.15u
Ms1p VPWR mq sa_p VPB sky130_fd_pr__pfet_01v8 W=1.38u L=0.15u
Ms2p sa_p ckb sa VPB sky130_fd_pr__pfet_01v8 W=1.38u L=0.15u
Ms2n sa ck sa_n VNB sky130_fd_pr__nfet_01v8 W=0.83u L=0.15u
Ms1n sa_n mq VGND VNB sky130_fd_pr__nfet_01v8 W=0.83u L=0.15u
Ms3p sq sa VPWR VPB sky130_fd_pr__pfet_01v8 W=1.26u L=0.15u
Ms3n sq sa VGND VNB sky130_fd_pr__nfet_01v8 W=0.5u L=0.15u
Ms4p VPWR sq sk_p VPB sky130_fd_pr__pfet_01v8 W=1.38u L=0.15u
Ms5p sk_p ck sa VPB sky130_fd_pr__pfet_01v8 W=1.38u L=0.15u
Ms5n sa ckb sk_n VNB sky130_fd_pr__nfet_01v8 W=0.83u L=0.15u
Ms4n sk_n sq VGND VNB sky130_fd_pr__nfet_01v8 W=0.83u L=0.15u
Mqp Q sq VPWR VPB sky130_fd_pr__pfet_01v8 W=1.26u L=0.15u
Mqn Q sq VGND VNB sky130_fd_pr__nfet_01v8 W=0.5u L=0.15u
.ENDS if12t__edfxtp_1

.SUBCKT if12t__fill_1 VGND VNB VPB VPWR
*.PININFO VGND:B VNB:B VPB:B VPWR:B
.ENDS if12t__fill_1

.SUBCKT if12t__fill_2 VGND VNB VPB VPWR
*.PININFO VGND:B VNB:B VPB:B VPWR:B
.ENDS if12t__fill_2

.SUBCKT if12t__fill_4 VGND VNB VPB VPWR
*.PININFO VGND:B VNB:B VPB:B VPWR:B
.ENDS if12t__fill_4

.SUBCKT if12t__fill_8 VGND VNB VPB VPWR
*.PININFO VGND:B VNB:B VPB:B VPWR:B
.ENDS if12t__fill_8

.SUBCKT if12t__hldut_1 D CLK VGND VNB VPB VPWR Q
*.PININFO D:I CLK:I VGND:B VNB:B VPB:B VPWR:B Q:O
MCKI_P CLKB CLK VPWR VPB sky130_fd_pr__pfet_01v8 W=1.26u L=0.15u
MCKI_N CLKB CLK VGND VNB sky130_fd_pr__nfet_01v8 W=0.5u L=0.15u
MI1_PCLK I1_u1 CLK VPWR VPB sky130_fd_pr__pfet_01v8 W=1.38u L=0.15u
MI1_PA I1_u2 S4 I1_u1 VPB sky130_fd_pr__pfet_01v8 W=1.38u L=0.15u
MI1_PB S1 S6 I1_u2 VPB sky130_fd_pr__pfet_01v8 W=1.38u L=0.15u
MI1_N S1 S2 I1_d1 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MI1_NCLKB I1_d1 CLKB VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MI3_PCLK I3_u1 CLK VPWR VPB sky130_fd_pr__pfet_01v8 W=1.38u L=0.15u
MI3_PA I3_u2 S2 I3_u1 VPB sky130_fd_pr__pfet_01v8 W=1.38u L=0.15u
MI3_PB S3 S6 I3_u2 VPB sky130_fd_pr__pfet_01v8 W=1.38u L=0.15u
MI3_N S3 S4 I3_d1 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MI3_NCLKB I3_d1 CLKB VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MI5_PCLK I5_u1 CLK VPWR VPB sky130_fd_pr__pfet_01v8 W=1.38u L=0.15u
MI5_PA I5_u2 S2 I5_u1 VPB sky130_fd_pr__pfet_01v8 W=1.38u L=0.15u
MI5_PB S5 S4 I5_u2 VPB sky130_fd_pr__pfet_01v8 W=1.38u L=0.15u
MI5_N S5 S6 I5_d1 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MI5_NCLKB I5_d1 CLKB VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MI2_P S2 S1 VPWR VPB sky130_fd_pr__pfet_01v8 W=1.38u L=0.15u
MI2_NA S2 S3 I2_d1 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MI2_NB I2_d1 S5 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MI4_P S4 S3 VPWR VPB sky130_fd_pr__pfet_01v8 W=1.38u L=0.15u
MI4_NA S4 S1 I4_d1 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MI4_NB I4_d1 S5 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MI6_P S6 S5 VPWR VPB sky130_fd_pr__pfet_01v8 W=1.38u L=0.15u
MI6_NA S6 S1 I6_d1 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MI6_NB I6_d1 S3 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MMCEA_PCLK MCEA_u1 CLK VPWR VPB sky130_fd_pr__pfet_01v8 W=1.06u L=0.15u
MMCEA_P2 MCEA_u2 S2 MCEA_u1 VPB sky130_fd_pr__pfet_01v8 W=1.06u L=0.15u
MMCEA_P4 MCEA_u3 S4 MCEA_u2 VPB sky130_fd_pr__pfet_01v8 W=1.06u L=0.15u
MMCEA_P6 Q S6 MCEA_u3 VPB sky130_fd_pr__pfet_01v8 W=1.06u L=0.15u
MMCEA_NCLKB MCEA_d1 CLKB VGND VNB sky130_fd_pr__nfet_01v8 W=0.705u L=0.15u
MMCEA_N2 MCEA_d2 S2 MCEA_d1 VNB sky130_fd_pr__nfet_01v8 W=0.705u L=0.15u
MMCEA_N4 MCEA_d3 S4 MCEA_d2 VNB sky130_fd_pr__nfet_01v8 W=0.705u L=0.15u
MMCEA_N6 Q S6 MCEA_d3 VNB sky130_fd_pr__nfet_01v8 W=0.705u L=0.15u
MMCEB_PCLK MCEB_u1 CLK VPWR VPB sky130_fd_pr__pfet_01v8 W=1.06u L=0.15u
MMCEB_P2 MCEB_u2 S2 MCEB_u1 VPB sky130_fd_pr__pfet_01v8 W=1.06u L=0.15u
MMCEB_P4 MCEB_u3 S4 MCEB_u2 VPB sky130_fd_pr__pfet_01v8 W=1.06u L=0.15u
MMCEB_P6 Q S6 MCEB_u3 VPB sky130_fd_pr__pfet_01v8 W=1.06u L=0.15u
MMCEB_NCLKB MCEB_d1 CLKB VGND VNB sky130_fd_pr__nfet_01v8 W=0.705u L=0.15u
MMCEB_N2 MCEB_d2 S2 MCEB_d1 VNB sky130_fd_pr__nfet_01v8 W=0.705u L=0.15u
MMCEB_N4 MCEB_d3 S4 MCEB_d2 VNB sky130_fd_pr__nfet_01v8 W=0.705u L=0.15u
MMCEB_N6 Q S6 MCEB_d3 VNB sky130_fd_pr__nfet_01v8 W=0.705u L=0.15u
MTG1_N D CLK S1 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MTG1_P D CLKB S1 VPB sky130_fd_pr__pfet_01v8 W=1.38u L=0.15u
MTG2_N D CLK S3 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MTG2_P D CLKB S3 VPB sky130_fd_pr__pfet_01v8 W=1.38u L=0.15u
MTG3_N D CLK S5 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MTG3_P D CLKB S5 VPB sky130_fd_pr__pfet_01v8 W=1.38u L=0.15u
MTG4_N D CLK Q VNB sky130_fd_pr__nfet_01v8 W=1.41u L=0.15u
MTG4_P D CLKB Q VPB sky130_fd_pr__pfet_01v8 W=2.12u L=0.15u
.ENDS if12t__hldut_1

.SUBCKT if12t__inv1p2n_1 A B C VGND VNB VPB VPWR Y
*.PININFO A:I B:I C:I VGND:B VNB:B VPB:B VPWR:B Y:O
Mnc VGND C mid VNB sky130_fd_pr__nfet_01v8 W=0.72u L=0.15u
Mnb mid B Y VNB sky130_fd_pr__nfet_01v8 W=0.72u L=0.15u
Mp VPWR A Y VPB sky130_fd_pr__pfet_01v8 W=1.26u L=0.15u
.ENDS if12t__inv1p2n_1

.SUBCKT if12t__inv2p1n_1 A B C VGND VNB VPB VPWR Y
*.PININFO A:I B:I C:I VGND:B VNB:B VPB:B VPWR:B Y:O
Mn VGND C Y VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
Mpb mid B Y VPB sky130_fd_pr__pfet_01v8 W=1.72u L=0.15u
Mpa VPWR A mid VPB sky130_fd_pr__pfet_01v8 W=1.72u L=0.15u
.ENDS if12t__inv2p1n_1

.SUBCKT if12t__inv_1 A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:B VNB:B VPB:B VPWR:B Y:O
Mpu VPWR A Y VPB sky130_fd_pr__pfet_01v8 W=1.26u L=0.15u
Mpd VGND A Y VNB sky130_fd_pr__nfet_01v8 W=0.5u L=0.15u
.ENDS if12t__inv_1

.SUBCKT if12t__inv_2 A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:B VNB:B VPB:B VPWR:B Y:O
Mpu VPWR A Y VPB sky130_fd_pr__pfet_01v8 W=2.52u L=0.15u
Mpd VGND A Y VNB sky130_fd_pr__nfet_01v8 W=1u L=0.15u
.ENDS if12t__inv_2

.SUBCKT if12t__inv_4 A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:B VNB:B VPB:B VPWR:B Y:O
Mpu VPWR A Y VPB sky130_fd_pr__pfet_01v8 W=5.04u L=0.15u
Mpd VGND A Y VNB sky130_fd_pr__nfet_01v8 W=2u L=0.15u
.ENDS if12t__inv_4

.SUBCKT if12t__inv_8 A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:B VNB:B VPB:B VPWR:B Y:O
Mpu VPWR A Y VPB sky130_fd_pr__pfet_01v8 W=10.08u L=0.15u
Mpd VGND A Y VNB sky130_fd_pr__nfet_01v8 W=4u L=0.15u
.ENDS if12t__inv_8

.SUBCKT if12t__mullerc3_1 A B C CLK CLKB VGND VNB VPB VPWR Y
*.PININFO A:I B:I C:I CLK:I CLKB:I VGND:B VNB:B VPB:B VPWR:B Y:O
Mn4 s3 C Y VNB sky130_fd_pr__nfet_01v8 W=1.06u L=0.15u
Mn3 s2 B s3 VNB sky130_fd_pr__nfet_01v8 W=1.06u L=0.15u
Mn2 s1 A s2 VNB sky130_fd_pr__nfet_01v8 W=1.06u L=0.15u
Mn1 VGND CLKB s1 VNB sky130_fd_pr__nfet_01v8 W=1.06u L=0.15u
Mp4 u3 C Y VPB sky130_fd_pr__pfet_01v8 W=3.42u L=0.15u
Mp3 u2 B u3 VPB sky130_fd_pr__pfet_01v8 W=3.42u L=0.15u
Mp2 u1 A u2 VPB sky130_fd_pr__pfet_01v8 W=3.42u L=0.15u
Mp1 VPWR CLK u1 VPB sky130_fd_pr__pfet_01v8 W=3.42u L=0.15u
.ENDS if12t__mullerc3_1

.SUBCKT if12t__mux2_1 A0 A1 S VGND VNB VPB VPWR X
*.PININFO A0:I A1:I S:I VGND:B VNB:B VPB:B VPWR:B X:O
Msel_pu VPWR S sb VPB sky130_fd_pr__pfet_01v8 W=1.05u L=0.15u
Msel_pd VGND S sb VNB sky130_fd_pr__nfet_01v8 W=0.5u L=0.15u
Mtg0_n m sb A0 VNB sky130_fd_pr__nfet_01v8 W=0.5u L=0.15u
Mtg0_p m S A0 VPB sky130_fd_pr__pfet_01v8 W=1.05u L=0.15u
Mtg1_n m S A1 VNB sky130_fd_pr__nfet_01v8 W=0.5u L=0.15u
Mtg1_p m sb A1 VPB sky130_fd_pr__pfet_01v8 W=1.05u L=0.15u
Mi1_pu VPWR m mb VPB sky130_fd_pr__pfet_01v8 W=1.05u L=0.15u
Mi1_pd VGND m mb VNB sky130_fd_pr__nfet_01v8 W=0.5u L=0.15u
Mi2_pu VPWR mb X VPB sky130_fd_pr__pfet_01v8 W=1.05u L=0.15u
Mi2_pd VGND mb X VNB sky130_fd_pr__nfet_01v8 W=0.5u L=0.15u
.ENDS if12t__mux2_1

.SUBCKT if12t__mux2i_1 A0 A1 S VGND VNB VPB VPWR Y
*.PININFO A0:I A1:I S:I VGND:B VNB:B VPB:B VPWR:B Y:O
Msel_pu VPWR S sb VPB sky130_fd_pr__pfet_01v8 W=1.26u L=0.15u
Msel_pd VGND S sb VNB sky130_fd_pr__nfet_01v8 W=0.5u L=0.15u
Mtg0_n A0 sb m VNB sky130_fd_pr__nfet_01v8 W=0.5u L=0.15u
Mtg0_p A0 S m VPB sky130_fd_pr__pfet_01v8 W=1.26u L=0.15u
Mtg1_n A1 S m VNB sky130_fd_pr__nfet_01v8 W=0.5u L=0.15u
Mtg1_p A1 sb m VPB sky130_fd_pr__pfet_01v8 W=1.26u L=0.15u
Mout_pu VPWR m Y VPB sky130_fd_pr__pfet_01v8 W=1.26u L=0.15u
Mout_pd VGND m Y VNB sky130_fd_pr__nfet_01v8 W=0.5u L=0.15u
.ENDS if12t__mux2i_1

.SUBCKT if12t__nand2_1 A B VGND VNB VPB VPWR Y
*.PININFO A:I B:I VGND:B VNB:B VPB:B VPWR:B Y:O
Mp2 VPWR B Y VPB sky130_fd_pr__pfet_01v8 W=1.26u L=0.15u
Mp1 VPWR A Y VPB sky130_fd_pr__pfet_01v8 W=1.26u L=0.15u
Mn2 VGND B s1 VNB sky130_fd_pr__nfet_01v8 W=0.73u L=0.15u
Mn1 s1 A Y VNB sky130_fd_pr__nfet_01v8 W=0.73u L=0.15u
.ENDS if12t__nand2_1

.SUBCKT if12t__nand2_2 A B VGND VNB VPB VPWR Y
*.PININFO A:I B:I VGND:B VNB:B VPB:B VPWR:B Y:O
Mp2 VPWR B Y VPB sky130_fd_pr__pfet_01v8 W=1.56u L=0.15u
Mp1 VPWR A Y VPB sky130_fd_pr__pfet_01v8 W=1.56u L=0.15u
Mn2 VGND B s1 VNB sky130_fd_pr__nfet_01v8 W=0.81u L=0.15u
Mn1 s1 A Y VNB sky130_fd_pr__nfet_01v8 W=0.81u L=0.15u
.ENDS if12t__nand2_2

.SUBCKT if12t__nand2_4 A B VGND VNB VPB VPWR Y
*.PININFO A:I B:I VGND:B VNB:B VPB:B VPWR:B Y:O
Mp2 VPWR B Y VPB sky130_fd_pr__pfet_01v8 W=3.24u L=0.15u
Mp1 VPWR A Y VPB sky130_fd_pr__pfet_01v8 W=3.24u L=0.15u
Mn2 VGND B s1 VNB sky130_fd_pr__nfet_01v8 W=1.52u L=0.15u
Mn1 s1 A Y VNB sky130_fd_pr__nfet_01v8 W=1.52u L=0.15u
.ENDS if12t__nand2_4

.SUBCKT if12t__nand2_8 A B VGND VNB VPB VPWR Y
*.PININFO A:I B:I VGND:B VNB:B VPB:B VPWR:B Y:O
Mp2 VPWR B Y VPB sky130_fd_pr__pfet_01v8 W=10.08u L=0.15u
Mp1 VPWR A Y VPB sky130_fd_pr__pfet_01v8 W=10.08u L=0.15u
Mn2 VGND B s1 VNB sky130_fd_pr__nfet_01v8 W=4.3u L=0.15u
Mn1 s1 A Y VNB sky130_fd_pr__nfet_01v8 W=4.3u L=0.15u
.ENDS if12t__nand2_8

.SUBCKT if12t__nand3_1 A B C VGND VNB VPB VPWR Y
*.PININFO A:I B:I C:I VGND:B VNB:B VPB:B VPWR:B Y:O
Mp3 VPWR C Y VPB sky130_fd_pr__pfet_01v8 W=1.26u L=0.15u
Mp2 VPWR B Y VPB sky130_fd_pr__pfet_01v8 W=1.26u L=0.15u
Mp1 VPWR A Y VPB sky130_fd_pr__pfet_01v8 W=1.26u L=0.15u
Mn3 VGND C s2 VNB sky130_fd_pr__nfet_01v8 W=0.93u L=0.15u
Mn2 s2 B s1 VNB sky130_fd_pr__nfet_01v8 W=0.93u L=0.15u
Mn1 s1 A Y VNB sky130_fd_pr__nfet_01v8 W=0.93u L=0.15u
.ENDS if12t__nand3_1

.SUBCKT if12t__nand4_1 A B C D VGND VNB VPB VPWR Y
*.PININFO A:I B:I C:I D:I VGND:B VNB:B VPB:B VPWR:B Y:O
Mp4 VPWR D Y VPB sky130_fd_pr__pfet_01v8 W=1.26u L=0.15u
Mp3 VPWR C Y VPB sky130_fd_pr__pfet_01v8 W=1.26u L=0.15u
Mp2 VPWR B Y VPB sky130_fd_pr__pfet_01v8 W=1.26u L=0.15u
Mp1 VPWR A Y VPB sky130_fd_pr__pfet_01v8 W=1.26u L=0.15u
Mn4 VGND D s3 VNB sky130_fd_pr__nfet_01v8 W=1.12u L=0.15u
Mn3 s3 C s2 VNB sky130_fd_pr__nfet_01v8 W=1.12u L=0.15u
Mn2 s2 B s1 VNB sky130_fd_pr__nfet_01v8 W=1.12u L=0.15u
Mn1 s1 A Y VNB sky130_fd_pr__nfet_01v8 W=1.12u L=0.15u
.ENDS if12t__nand4_1

.SUBCKT if12t__nor2_1 A B VGND VNB VPB VPWR Y
*.PININFO A:I B:I VGND:B VNB:B VPB:B VPWR:B Y:O
Mn2 VGND B Y VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
Mn1 VGND A Y VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
Mp2 s1 B Y VPB sky130_fd_pr__pfet_01v8 W=1.72u L=0.15u
Mp1 VPWR A s1 VPB sky130_fd_pr__pfet_01v8 W=1.72u L=0.15u
.ENDS if12t__nor2_1

.SUBCKT if12t__nor2_2 A B VGND VNB VPB VPWR Y
*.PININFO A:I B:I VGND:B VNB:B VPB:B VPWR:B Y:O
Mn2 VGND B Y VNB sky130_fd_pr__nfet_01v8 W=1u L=0.15u
Mn1 VGND A Y VNB sky130_fd_pr__nfet_01v8 W=1u L=0.15u
Mp2 s1 B Y VPB sky130_fd_pr__pfet_01v8 W=4.44u L=0.15u
Mp1 VPWR A s1 VPB sky130_fd_pr__pfet_01v8 W=4.44u L=0.15u
.ENDS if12t__nor2_2

.SUBCKT if12t__nor2_4 A B VGND VNB VPB VPWR Y
*.PININFO A:I B:I VGND:B VNB:B VPB:B VPWR:B Y:O
Mn2 VGND B Y VNB sky130_fd_pr__nfet_01v8 W=1.18u L=0.15u
Mn1 VGND A Y VNB sky130_fd_pr__nfet_01v8 W=1.18u L=0.15u
Mp2 s1 B Y VPB sky130_fd_pr__pfet_01v8 W=5.16u L=0.15u
Mp1 VPWR A s1 VPB sky130_fd_pr__pfet_01v8 W=5.16u L=0.15u
.ENDS if12t__nor2_4

.SUBCKT if12t__nor2_8 A B VGND VNB VPB VPWR Y
*.PININFO A:I B:I VGND:B VNB:B VPB:B VPWR:B Y:O
Mn2 VGND B Y VNB sky130_fd_pr__nfet_01v8 W=2.31u L=0.15u
Mn1 VGND A Y VNB sky130_fd_pr__nfet_01v8 W=2.31u L=0.15u
Mp2 s1 B Y VPB sky130_fd_pr__pfet_01v8 W=10.32u L=0.15u
Mp1 VPWR A s1 VPB sky130_fd_pr__pfet_01v8 W=10.32u L=0.15u
.ENDS if12t__nor2_8

.SUBCKT if12t__nor3_1 A B C VGND VNB VPB VPWR Y
*.PININFO A:I B:I C:I VGND:B VNB:B VPB:B VPWR:B Y:O
Mn3 VGND C Y VNB sky130_fd_pr__nfet_01v8 W=0.5u L=0.15u
Mn2 VGND B Y VNB sky130_fd_pr__nfet_01v8 W=0.5u L=0.15u
Mn1 VGND A Y VNB sky130_fd_pr__nfet_01v8 W=0.5u L=0.15u
Mp3 s2 C Y VPB sky130_fd_pr__pfet_01v8 W=3u L=0.15u
Mp2 s1 B s2 VPB sky130_fd_pr__pfet_01v8 W=3u L=0.15u
Mp1 VPWR A s1 VPB sky130_fd_pr__pfet_01v8 W=3u L=0.15u
.ENDS if12t__nor3_1

.SUBCKT if12t__oai211_1 A1 A2 B1 C1 VGND VNB VPB VPWR Y
*.PININFO A1:I A2:I B1:I C1:I VGND:B VNB:B VPB:B VPWR:B Y:O
Mpc1 VPWR C1 Y VPB sky130_fd_pr__pfet_01v8 W=0.84u L=0.15u
Mpb1 VPWR B1 Y VPB sky130_fd_pr__pfet_01v8 W=0.84u L=0.15u
Mpa2 sa A2 Y VPB sky130_fd_pr__pfet_01v8 W=1.68u L=0.15u
Mpa1 VPWR A1 sa VPB sky130_fd_pr__pfet_01v8 W=1.68u L=0.15u
Mna2 VGND A2 m1 VNB sky130_fd_pr__nfet_01v8 W=0.69u L=0.15u
Mna1 VGND A1 m1 VNB sky130_fd_pr__nfet_01v8 W=0.69u L=0.15u
Mnb1 m1 B1 m2 VNB sky130_fd_pr__nfet_01v8 W=0.69u L=0.15u
Mnc1 m2 C1 Y VNB sky130_fd_pr__nfet_01v8 W=0.69u L=0.15u
.ENDS if12t__oai211_1

.SUBCKT if12t__oai21_1 A1 A2 B1 VGND VNB VPB VPWR Y
*.PININFO A1:I A2:I B1:I VGND:B VNB:B VPB:B VPWR:B Y:O
Mpb1 VPWR B1 Y VPB sky130_fd_pr__pfet_01v8 W=1.26u L=0.15u
Mpa2 sa A2 Y VPB sky130_fd_pr__pfet_01v8 W=2.52u L=0.15u
Mpa1 VPWR A1 sa VPB sky130_fd_pr__pfet_01v8 W=2.52u L=0.15u
Mna2 VGND A2 mid VNB sky130_fd_pr__nfet_01v8 W=0.83u L=0.15u
Mna1 VGND A1 mid VNB sky130_fd_pr__nfet_01v8 W=0.83u L=0.15u
Mnb1 mid B1 Y VNB sky130_fd_pr__nfet_01v8 W=0.83u L=0.15u
.ENDS if12t__oai21_1

.SUBCKT if12t__oai22_1 A1 A2 B1 B2 VGND VNB VPB VPWR Y
*.PININFO A1:I A2:I B1:I B2:I VGND:B VNB:B VPB:B VPWR:B Y:O
Mpb2 sb B2 Y VPB sky130_fd_pr__pfet_01v8 W=2.28u L=0.15u
Mpb1 VPWR B1 sb VPB sky130_fd_pr__pfet_01v8 W=2.28u L=0.15u
Mpa2 sa A2 Y VPB sky130_fd_pr__pfet_01v8 W=2.28u L=0.15u
Mpa1 VPWR A1 sa VPB sky130_fd_pr__pfet_01v8 W=2.28u L=0.15u
Mnb2 VGND B2 mid VNB sky130_fd_pr__nfet_01v8 W=0.83u L=0.15u
Mnb1 VGND B1 mid VNB sky130_fd_pr__nfet_01v8 W=0.83u L=0.15u
Mna2 mid A2 Y VNB sky130_fd_pr__nfet_01v8 W=0.83u L=0.15u
Mna1 mid A1 Y VNB sky130_fd_pr__nfet_01v8 W=0.83u L=0.15u
.ENDS if12t__oai22_1

.SUBCKT if12t__tap_1 VGND VNB VPB VPWR
*.PININFO VGND:B VNB:B VPB:B VPWR:B
.ENDS if12t__tap_1

.SUBCKT if12t__xnor2_1 A B VGND VNB VPB VPWR Y
*.PININFO A:I B:I VGND:B VNB:B VPB:B VPWR:B Y:O
Mnd_pa VPWR A nand VPB sky130_fd_pr__pfet_01v8 W=1.26u L=0.15u
Mnd_pb VPWR B nand VPB sky130_fd_pr__pfet_01v8 W=1.26u L=0.15u
Mnd_na nand A sm VNB sky130_fd_pr__nfet_01v8 W=0.74u L=0.15u
Mnd_nb sm B VGND VNB sky130_fd_pr__nfet_01v8 W=0.74u L=0.15u
Moa_pa VPWR A pt VPB sky130_fd_pr__pfet_01v8 W=2.52u L=0.15u
Moa_pb pt B Y VPB sky130_fd_pr__pfet_01v8 W=2.52u L=0.15u
Moa_pm VPWR nand Y VPB sky130_fd_pr__pfet_01v8 W=1.26u L=0.15u
Moa_nm VGND nand sb VNB sky130_fd_pr__nfet_01v8 W=0.74u L=0.15u
Moa_na sb A Y VNB sky130_fd_pr__nfet_01v8 W=0.74u L=0.15u
Moa_nb sb B Y VNB sky130_fd_pr__nfet_01v8 W=0.74u L=0.15u
.ENDS if12t__xnor2_1

.SUBCKT if12t__xor2_1 A B VGND VNB VPB VPWR X
*.PININFO A:I B:I VGND:B VNB:B VPB:B VPWR:B X:O
Mnr_pa VPWR A pm VPB sky130_fd_pr__pfet_01v8 W=1.68u L=0.15u
Mnr_pb pm B nor VPB sky130_fd_pr__pfet_01v8 W=1.68u L=0.15u
Mnr_na nor A VGND VNB sky130_fd_pr__nfet_01v8 W=0.43u L=0.15u
Mnr_nb nor B VGND VNB sky130_fd_pr__nfet_01v8 W=0.43u L=0.15u
Mao_pn VPWR nor pt VPB sky130_fd_pr__pfet_01v8 W=1.68u L=0.15u
Mao_pa pt A X VPB sky130_fd_pr__pfet_01v8 W=1.68u L=0.15u
Mao_pb pt B X VPB sky130_fd_pr__pfet_01v8 W=1.68u L=0.15u
Mao_na X A sn VNB sky130_fd_pr__nfet_01v8 W=0.7u L=0.15u
Mao_nb sn B VGND VNB sky130_fd_pr__nfet_01v8 W=0.7u L=0.15u
Mao_nn X nor VGND VNB sky130_fd_pr__nfet_01v8 W=0.43u L=0.15u
.ENDS if12t__xor2_1
