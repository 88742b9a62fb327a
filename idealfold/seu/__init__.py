"""Soft-error bench: double-exponential current pulses injected into the storage
nodes of a latch's SPICE netlist (schematic or Magic parasitic extraction), alone
and in pairs, in hold mode; critical charge by bisection, a ladder of charges for
the table, judged 10 ns after the strike and after a 100 us hold.  See README.md."""
