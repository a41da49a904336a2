"""gm/ID tables of the kit devices: batch sweeps, lookup, switch data and plots."""
