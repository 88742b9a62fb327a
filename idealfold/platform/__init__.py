"""Files the ORFS platform (platform/) takes from the library: the cells' CDL (cdl.py).
Also where the library LEF's signal pins sit on the routing tracks the block flow lays
(tracks.py, a measurement: README, Routing)."""
