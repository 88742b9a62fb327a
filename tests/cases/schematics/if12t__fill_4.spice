* LVS reference schematic: filler, 4 sites, no devices
.SUBCKT if12t__fill_4 VGND VNB VPB VPWR
.ENDS
