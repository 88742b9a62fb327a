* if12t__fill_2: filler, 2 sites: ports only, no devices
* Widths (w=) are written by `python3 -m idealfold.sizing`; do not edit by hand.
.subckt if12t__fill_2 VGND VNB VPB VPWR
.ends if12t__fill_2
