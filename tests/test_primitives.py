"""Parameters and netlists of the primitives."""

import pytest

from irolatch import kit, sizes
from irolatch.primitives import cts_pair, tub
from irolatch.primitives import switch as sw
from irolatch.primitives.switch import Switch


def switch(**changes):
    values = dict(kind="n", w=10.0, l=0.13, ng=2, aux_w=1.0, aux_l=0.13)
    values.update(changes)
    return Switch(**values)


@pytest.mark.parametrize("changes, words", [
    (dict(w=-10.0), "negative"),
    (dict(w=10.002), "off the"),
    (dict(l=0.12), "below the minimum"),
    (dict(aux_w=0.10), "below the minimum"),
    (dict(ng=0), "below the minimum"),
    (dict(ng=2.0), "whole number"),
    (dict(w="10"), "number"),
    (dict(w=0.99, ng=2), "below the minimum"),
    (dict(aux_w=0.295), "below the minimum"),
    (dict(kind="x"), "kind"),
    (dict(w=170.0, ng=17), "above the maximum"),
    (dict(w=20.01, ng=2), "above the maximum"),
    (dict(l=1.005), "above the maximum"),
    (dict(aux_w=5.005), "above the maximum"),
    (dict(aux_l=1.005), "above the maximum"),
    (dict(w=float("nan")), "finite"),
])
def test_switch_rejects_bad_parameters(changes, words):
    print(f"rejecting {changes}")
    with pytest.raises(kit.ParameterError, match=words):
        switch(**changes)


def test_switch_accepts_the_ends_of_its_range():
    print("accepting the smallest and largest switches")
    assert switch(w=0.5, ng=1, aux_w=0.3).finger == 0.5
    assert switch(w=160.0, ng=16, l=1.0, aux_w=5.0, aux_l=1.0).finger == 10.0


def test_size_list_holds_the_review_sizes_and_the_range_ends():
    print("reading the switch size list")
    assert sw.SIZE_LIST["min"] == (0.13, 1, 0.5, 0.3)
    assert sw.SIZE_LIST["max"] == (sw.MAX_LENGTH, sw.MAX_FINGERS, sw.MAX_FINGERS * sw.MAX_FINGER, sw.MAX_AUX)
    assert (0.5, 5, 11.375, 0.415) in sw.SIZE_LIST.values()
    assert (0.2, 3, 11.85, 1.175) in sw.SIZE_LIST.values()
    for size in sw.SIZE_LIST.values():
        Switch.listed("n", size)
        Switch.listed("p", size)


def test_derived_coordinates_stay_on_the_grid():
    print("deriving core coordinates at every listed size")
    for size in sw.SIZE_LIST.values():
        for kind in ("n", "p"):
            core = sw.Core(Switch.listed(kind, size))
            values = [core.tie_y, core.right, core.gate_x, core.source_x(), core.drain_x(), core.tie_x(),
                      *core.drain_bus, *core.gate_metal, *riser_ends(core)]
            assert all(kit.on_grid(value) for value in values), (size, kind, values)
        geometry = tub.Geometry(Switch.listed("n", size))
        assert all(kit.on_grid(value) for value in (geometry.iso_x, geometry.iso_y, geometry.vss_x, geometry.vss_y))


def riser_ends(core):
    return [value for riser in sw.riser_positions(core, -5.0, 20.0).values() for value in riser]


def test_switch_accepts_the_pump_sizes():
    print("accepting the pump sizes")
    assert switch().finger == 5.0
    pump = tub.default_switch()
    assert (pump.w, pump.l, pump.ng) == (sizes.CTS_NMOS_W, sizes.CTS_NMOS_L, sizes.CTS_NMOS_NG)


def test_tub_netlist_ties_the_bulk_through_the_auxiliary_device():
    print("writing the tub netlist")
    lines = tub.netlist().splitlines()
    assert lines[0] == ".subckt tub D G S TIE B ISO VSS"
    w, l, ng, aux = sizes.CTS_NMOS_W, sizes.CTS_NMOS_L, sizes.CTS_NMOS_NG, sizes.AUX_NMOS_W
    assert lines[1] == f"XMSW D G S B sg13_lv_nmos w={w:g}u l={l:g}u ng={ng}"
    assert lines[2] == f"XMAUX B G TIE B sg13_lv_nmos w={aux:g}u l={l:g}u ng=1"
    assert lines[-1] == ".ends tub"


def test_cts_pair_netlist_is_a_latched_stage():
    print("writing the cts_pair netlist")
    lines = cts_pair.netlist().splitlines()
    assert lines[0] == ".subckt cts_pair IN OUT P Q VOUT VSS"
    body = {line.split()[0]: line.split()[1:] for line in lines[1:-1]}
    # NMOS switches from IN, gated by the opposite node, tie on their own node
    assert body["XN1"] == ["IN", "Q", "P", "P", "BN1", "VOUT", "VSS", "tub"]
    assert body["XN2"] == ["IN", "P", "Q", "Q", "BN2", "VOUT", "VSS", "tub"]
    # PMOS switches to OUT, well tied to the node that is higher while they conduct
    assert body["XP1SW"][:4] == ["OUT", "Q", "P", "WP1"]
    assert body["XP1AUX"][:4] == ["WP1", "Q", "P", "WP1"]
    assert body["XP2SW"][:4] == ["OUT", "P", "Q", "WP2"]
    assert body["XP2AUX"][:4] == ["WP2", "P", "Q", "WP2"]


def test_no_own_subcircuit_carries_a_multiplier():
    print("looking for m= on own subcircuits")
    for text in (tub.netlist(), cts_pair.netlist()):
        for line in text.splitlines():
            words = line.split()
            if words and words[0][0] in "xX" and words[-1] in ("tub", "cts_pair"):
                assert not any(word.startswith("m=") for word in words)
