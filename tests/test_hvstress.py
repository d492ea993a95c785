# ==============================================================================
# test_hvstress.py  Tests of the sg13_hv stress measurement
# ==============================================================================
import numpy as np
import pytest

from measure import hvstress

CELLS = """
.subckt inner a b vss
xm1 a b mid vss sg13_hv_nmos w=1u l=0.6u
+ ng=1
xm2 mid b vss vss sg13_lv_nmos w=1u l=0.13u ; thin device, not counted
.ends
.subckt top vdd in out vss
xp out in vdd vdd sg13_hv_pmos w=2u l=0.5u
xi out in vss inner
.ends
"""


def devices():
    cells = hvstress.read_subcircuits([CELLS])
    return hvstress.hv_devices(cells, "top", "xdut", ["vdda", "in", "out", "0"])


def test_flattened_names():
    assert devices() == [
        ("xdut.xp", "out", "in", "vdda"),
        ("xdut.xi.xm1", "out", "in", "xdut.xi.mid"),
    ]
    assert hvstress.nodes_needed(devices()) == ["in", "out", "vdda", "xdut.xi.mid"]


def test_worst_pair_found_in_either_order():
    time = np.linspace(0, 1, 5)
    base = {"vdda": np.full(5, 3.6), "in": np.zeros(5), "out": np.zeros(5),
            "xdut.xi.mid": np.zeros(5)}
    # PMOS gate at 0 V under a 3.6 V source: VGS = -3.6 V
    peak, path, pair = hvstress.worst_stress(devices(), base)
    assert peak == pytest.approx(3.6)
    assert (path, pair) == ("xdut.xp", "gs")
    # NMOS drain 3.4 V above its middle node, source far from gate otherwise
    second = dict(base, **{"in": np.full(5, 3.6), "out": 3.6 - 0.2 * time,
                           "xdut.xi.mid": np.full(5, 0.2)})
    peak, path, pair = hvstress.worst_stress(devices(), second)
    assert peak == pytest.approx(3.4)
    assert path == "xdut.xi.xm1"


def test_missing_node_fails():
    with pytest.raises(ValueError):
        hvstress.worst_stress(devices(), {"vdda": np.zeros(3), "in": np.zeros(3)})


def test_garbled_netlist_fails():
    with pytest.raises(ValueError):
        hvstress.read_subcircuits([".subckt a x y\nxm1 x y x x sg13_hv_nmos\n"])
    cells = hvstress.read_subcircuits([".subckt a x y\nxm1 x y x sg13_hv_nmos\n.ends\n"])
    with pytest.raises(ValueError):
        hvstress.hv_devices(cells, "a", "xdut", ["p", "q"])
    with pytest.raises(ValueError):
        hvstress.hv_devices(cells, "a", "xdut", ["p"])
