* tc__fanout: test case of the trunk plan (tests/test_trunks.py): four inverters, n1
* joins three pieces, n2 two; every piece wired on li1 only.
* routing: trunks
.subckt tc__fanout A VGND VNB VPB VPWR Y Z
X1 A VGND VNB VPB VPWR n1 tc_p__inv
X2 n1 VGND VNB VPB VPWR n2 tc_p__inv
X3 n2 VGND VNB VPB VPWR Y tc_p__inv
X4 n1 VGND VNB VPB VPWR Z tc_p__inv
.ends tc__fanout
