* if12t__diode_2: antenna diode, 2 sites. No transistors: the layout generator
* (idealfold/cellgen/special.py) draws one n+ diffusion diode to the substrate,
* sky130_fd_pr__diode_pw2nd_05v5, anode VNB (substrate), cathode DIODE. The device
* is in the LVS schematic (tests/cases/schematics/if12t__diode_2.spice), which netgen
* compares with the extracted layout.
.subckt if12t__diode_2 DIODE VGND VNB VPB VPWR
.ends if12t__diode_2
