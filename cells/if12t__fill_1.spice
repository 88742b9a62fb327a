* if12t__fill_1: filler: ports only, no devices
* Widths (w=) are written by `python3 -m idealfold.sizing`; do not edit by hand.
.subckt if12t__fill_1 VGND VNB VPB VPWR
.ends if12t__fill_1
