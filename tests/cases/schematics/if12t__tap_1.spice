* LVS reference schematic: well/substrate tap, no devices
.SUBCKT if12t__tap_1 VGND VNB VPB VPWR
.ENDS
