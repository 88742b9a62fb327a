* if12t_p__hldut_tgs: the four transmission gates of the HLDUT latch (Jiang et al.,
* Electronics 2018, Figure 3), sharing D: TG1, TG2, TG3 from D to the storage nodes
* S1, S3, S5 and the fast path TG4 from D to Q, all on while CLK = 1.
* sizing: fixed. The paper's W/L kept (W x 0.15/0.12 = 1.25): TG1-TG3 pfets 0.80 ->
* 1.00 um, nfets 0.23 -> 0.29 um raised to sky130's 0.42 um minimum (difftap.2);
* TG4 pfet 1.16 -> 1.45 um drawn 1.38 um (the row's widest finger), nfet 0.77 -> 0.96 um.
.subckt if12t_p__hldut_tgs D CLK CLKB VGND VNB VPB VPWR S1 S3 S5 Q
XTG1_N D CLK S1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTG1_P D CLKB S1 VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XTG2_N D CLK S3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTG2_P D CLKB S3 VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XTG3_N D CLK S5 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTG3_P D CLKB S5 VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XTG4_N D CLK Q VNB sky130_fd_pr__nfet_01v8 w=0.96 l=0.15
XTG4_P D CLKB Q VPB sky130_fd_pr__pfet_01v8 w=1.38 l=0.15
.ends if12t_p__hldut_tgs
