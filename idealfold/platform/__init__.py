"""Files the ORFS platform (platform/) takes from the library: the cells' CDL."""
