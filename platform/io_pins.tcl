# PRE_IO_PLACEMENT hook: block pins long enough for the metal area rules.
# A pin on met3 (0.30 um wide) left as a short stub at the die edge is below
# met3 min area (m3.6: 0.24 um^2), which the kit's KLayout deck reports; 1.0 um
# long pins give 0.30 um^2 on met3 and 0.14 um^2 on met2 (m2.6: 0.0676 um^2).
set_pin_length -hor_length 1.0 -ver_length 1.0
