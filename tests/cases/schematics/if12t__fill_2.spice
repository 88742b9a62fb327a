* LVS reference schematic: filler, 2 sites, no devices
.SUBCKT if12t__fill_2 VGND VNB VPB VPWR
.ENDS
