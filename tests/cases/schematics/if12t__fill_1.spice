* LVS reference schematic: filler, no devices
.SUBCKT if12t__fill_1 VGND VNB VPB VPWR
.ENDS
