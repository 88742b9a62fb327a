# Well taps for if12t: tap_1 (0.46 um wide; n-tap and p-tap diffusion in its
# middle 0.17 um) placed by OpenROAD's tapcell every TAP_DISTANCE um (13 um,
# platform config.mk), in a checkerboard.
#
# Latch-up (Magic sky130A LU.2 / LU.3): every n-/p-diffusion within 15 um of a
# tap.  What tapcell does (seen in the placed block): each row carries a tap
# every 2 * 13 = 26 um (25.76 um on the 0.46 um site grid), odd rows shifted by
# 12.88 um; the bottom and top rows carry one every 12.88 um.  Rows are flipped
# in pairs sharing a VPWR rail, so each nwell spans two rows and holds the taps
# of both: along an nwell (and along the substrate) there is a tap every
# 12.88 um.  The worst diffusion is at the core's left edge, 12.88 um from the
# first tap (13.1 um to its diffusion) horizontally and under 2.6 um vertically: < 13.4 um < 15 um.
# (The block sign-off runs Magic drc(full), which checks LU.2/LU.3 and nwell.4.)
tapcell \
  -distance $::env(TAP_DISTANCE) \
  -tapcell_master "$::env(TAP_CELL_NAME)"
