"""Characterisation of extracted sky130_fd_sc_hd cells in ngspice."""
