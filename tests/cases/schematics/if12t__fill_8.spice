* LVS reference schematic: filler, 8 sites, no devices
.SUBCKT if12t__fill_8 VGND VNB VPB VPWR
.ENDS
