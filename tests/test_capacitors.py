# State capacitors of the filters, found in schematic and extracted netlists

import pytest

from gamma.bench import state_capacitors
from gamma.session import SimulationError

# Drawn band-pass as the extraction writes it: flat, with dummy units that have both plates on ground
EXTRACTED = """.subckt bandpass vdd gnd vin v1 vdc vbn vbp
X2 gnd gnd cap_cmim l=48.2u w=48.2u
X4 v1 gnd cap_cmim l=48.2u w=48.2u
X11 v2 gnd cap_cmim l=48.2u w=48.2u
X9 v1 vbp vdd vdd sg13_hv_pmos w=14u l=7u
.ends
"""

SCHEMATIC = """.subckt bandpass vdd gnd vin v1 vdc vbn vbp
xc1 v1 gnd cap_cmim w=48.2u l=48.2u m=16
xc2 v2 gnd cap_cmim w=48.2u l=48.2u m=4
.ends
"""


def test_extracted_dummies_hold_no_state():
    found = state_capacitors(EXTRACTED, ("bandpass",))
    assert found == [("bandpass", "xdut.xbp.x4.1", "v1"), ("bandpass", "xdut.xbp.x11.1", "v2")]


def test_schematic_capacitors():
    found = state_capacitors(SCHEMATIC, ("bandpass",))
    assert [net for _, _, net in found] == ["v1", "v2"]


def test_no_capacitor_is_an_error():
    with pytest.raises(SimulationError):
        state_capacitors(".subckt bandpass a b\n.ends\n", ("bandpass",))
