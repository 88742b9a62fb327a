* LVS reference schematic, written as a file of its own (flat; independent of the composed cells/ netlist and
* cells/pieces): positive-edge D flip-flop, C2MOS master-slave.
.SUBCKT if12t__dfxtp_1 CLK D VGND VNB VPB VPWR Q
* clock phases: ckb = !CLK, ck = CLK
Xc1p ckb CLK VPWR VPB sky130_fd_pr__pfet_01v8 l=0.15 w=1.26
Xc1n ckb CLK VGND VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.50
Xc2p ck ckb VPWR VPB sky130_fd_pr__pfet_01v8 l=0.15 w=1.26
Xc2n ck ckb VGND VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.50
* data input inverter: db = !D
Xdp db D VPWR VPB sky130_fd_pr__pfet_01v8 l=0.15 w=1.26
Xdn db D VGND VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.50
* master: clocked inverter db -> ma while CLK=0
Xm1p VPWR db ma_p VPB sky130_fd_pr__pfet_01v8 l=0.15 w=1.38
Xm2p ma_p ck ma VPB sky130_fd_pr__pfet_01v8 l=0.15 w=1.38
Xm2n ma ckb ma_n VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.83
Xm1n ma_n db VGND VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.83
* master: inverter ma -> mq
Xm3p mq ma VPWR VPB sky130_fd_pr__pfet_01v8 l=0.15 w=1.26
Xm3n mq ma VGND VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.50
* master: keeper, clocked inverter mq -> ma while CLK=1
Xm4p VPWR mq mk_p VPB sky130_fd_pr__pfet_01v8 l=0.15 w=1.38
Xm5p mk_p ckb ma VPB sky130_fd_pr__pfet_01v8 l=0.15 w=1.38
Xm5n ma ck mk_n VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.83
Xm4n mk_n mq VGND VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.83
* slave: clocked inverter mq -> sa while CLK=1
Xs1p VPWR mq sa_p VPB sky130_fd_pr__pfet_01v8 l=0.15 w=1.38
Xs2p sa_p ckb sa VPB sky130_fd_pr__pfet_01v8 l=0.15 w=1.38
Xs2n sa ck sa_n VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.83
Xs1n sa_n mq VGND VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.83
* slave: inverter sa -> sq
Xs3p sq sa VPWR VPB sky130_fd_pr__pfet_01v8 l=0.15 w=1.26
Xs3n sq sa VGND VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.50
* slave: keeper, clocked inverter sq -> sa while CLK=0
Xs4p VPWR sq sk_p VPB sky130_fd_pr__pfet_01v8 l=0.15 w=1.38
Xs5p sk_p ck sa VPB sky130_fd_pr__pfet_01v8 l=0.15 w=1.38
Xs5n sa ckb sk_n VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.83
Xs4n sk_n sq VGND VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.83
* output inverter sq -> Q
Xqp Q sq VPWR VPB sky130_fd_pr__pfet_01v8 l=0.15 w=1.26
Xqn Q sq VGND VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.50
.ENDS
