* tc__bad_li1: damaged case of the trunk plan (tests/test_trunks.py): its piece cannot
* be wired on li1 alone; the build must fail naming this file and the instance line.
* routing: trunks
.subckt tc__bad_li1 D CLK VGND VNB VPB VPWR Q
XI CLK VGND VNB VPB VPWR CLKB tc_p__inv
XT D CLK CLKB VGND VNB VPB VPWR Q tc_p__foldtg
.ends tc__bad_li1
