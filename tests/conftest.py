"""Shared test netlists"""

import pytest

EXTRACTED = """* extracted
.subckt bucketphase_vi_ring vdd vss vin rail
X3 rail vin src src sky130_fd_pr__pfet_01v8 w=5 l=0.35
X4 ph16 ph0 rail vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.15
X5 ph15 ph27 foot vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
.ends bucketphase_vi_ring
"""


@pytest.fixture
def extracted_netlist(tmp_path):
    """Write a small extracted vi_ring, with the devices that the benches find by connection."""
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED)
    return netlist
