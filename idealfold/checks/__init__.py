"""Sign-off checks: Magic/KLayout DRC, extraction, netgen LVS, ngspice sim, test arrays."""
