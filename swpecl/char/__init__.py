"""Characterization: ngspice on the extracted netlists to NLDM Liberty, lint and datasheets.

`python -m swpecl.char [CELLS]` (make char) writes lib/liberty/swpecl_<corner>.lib.
"""
