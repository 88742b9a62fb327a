* LVS reference schematic, written as a file of its own: antenna diode, one n+ diffusion diode to the
* substrate (anode VNB, cathode DIODE), drawn 0.385 x 1.28 um.
* area/perim are written in the units Magic's ext2spice writes for this device
* (1e12 per um^2 and 1e6 per um: the kit's a=area*1E12 p=perim*1E6 applied to um),
* so that netgen compares them (2 % tolerance, kit setup):
*   area  0.385 x 1.28 um = 0.4928 um^2 -> 4.928e11;  perim 2 x (0.385 + 1.28) = 3.33 um -> 3.33e6
.SUBCKT if12t__diode_2 DIODE VGND VNB VPB VPWR
Xant VNB DIODE sky130_fd_pr__diode_pw2nd_05v5 area=4.928e+11 perim=3.33e+06
.ENDS
