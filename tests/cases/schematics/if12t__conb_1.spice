* LVS reference schematic, written as a file of its own (independent of cells/*.spice)
* tie cell: HI pulled up by a pfet gated by LO, LO pulled down by an nfet gated by HI
.SUBCKT if12t__conb_1 VGND VNB VPB VPWR HI LO
Xtlo VGND HI LO VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.50
Xthi VPWR LO HI VPB sky130_fd_pr__pfet_01v8 l=0.15 w=1.26
.ENDS
