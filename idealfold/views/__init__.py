"""Functional views of the if12t cells (switch-level tables, Verilog)."""
