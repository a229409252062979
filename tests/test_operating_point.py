"""Tests of the operating-point figures."""

import pytest

from irolatch import operating_point as op
from irolatch import spice


def say(message):
    print(f"test_operating_point: {message}", flush=True)


def test_summary_adds_intrinsic_overlap_and_junction_parts():
    say("adding the PSP103 parts of each terminal pair")
    values = {"cgb": 1.0, "cgg": 10.0, "csb": 0.5, "cdb": 0.25, "cgs": 4.0, "cgd": 3.0,
              "cgsol": 2.0, "cgdol": 1.5, "cjs": 6.0, "cjd": 7.0, "ids": -3e-9}
    summary = op.summarise(values)
    assert summary == {"cgb": 1.0, "cgg": 13.5, "csb": 6.5, "cdb": 7.25, "cgs": 6.0, "cgd": 4.5, "ids": 3e-9}
    assert op.summarise({"ids": -2e-9}) == {"ids": 2e-9}


def test_off_devices_mirror_the_pmos():
    say("biasing the off NMOS and its mirror-image PMOS")
    nmos = op.off_devices("n", 1.5, 0.35, 1, 0.3, 0.35, 0.4)
    pmos = op.off_devices("p", 15, 0.26, 3, 1.5, 0.26, 0.4)
    assert nmos[0].bias == {"g": 0.0, "d": 0.0, "s": 0.4, "b": 0.0}
    assert pmos[0].bias == {"g": 0.4, "d": 0.4, "s": 0.0, "b": 0.4}
    assert [device.name for device in nmos] == ["nsw_off", "naux_off"]


def test_read_refuses_a_missing_or_garbled_value():
    say("refusing a log without one device's value, and a value that is not a number")
    device = op.Device("x1", "n", 1, 0.13, 1, 0.4, 0.2, 0.0, 0.0, outputs=("ids",))
    with pytest.raises(spice.SimulationError):
        op.read("@n.xx1.nsg13_lv_nmos[ids] = \n", [device])
    with pytest.raises(spice.SimulationError):
        op.read("@n.xx2.nsg13_lv_nmos[ids] = 1e-9\n", [device])
    with pytest.raises(spice.SimulationError):
        op.read("@n.xx1.nsg13_lv_nmos[ids] = nan\n", [device])
    assert op.read("@n.xx1.nsg13_lv_nmos[ids] = 1.5e-9\n", [device]) == {"x1": {"ids": 1.5e-9}}


def test_junction_deck_refuses_an_unknown_model():
    say("refusing a junction of a model the kit lacks")
    with pytest.raises(ValueError):
        op.junction_deck("tt_27", {"bad": ("nokit_diode", 1, 1, 0, 0)}, 0.4)


def test_capacitor_unit_against_its_density(tmp_path):
    say("simulating one cap_cmim unit at tt_27 against 1.5 fF per um2")
    found = op.junction_capacitances("tt_27", {"unit": ("cap_cmim", 15.8, 15.8, 0, 0)}, 0.0, str(tmp_path))
    hand = 15.8 * 15.8 * 1.5e-15
    say(f"simulated {found['unit'] * 1e15:.1f} fF, hand {hand * 1e15:.1f} fF")
    assert found["unit"] == pytest.approx(hand, rel=0.1)


def test_switch_current_slope_in_weak_inversion(tmp_path):
    say("simulating a 10 um PMOS at ss_0 at two gate drives 20 mV apart")
    devices = op.current_devices("p", 10, 0.26, 2, (0.38, 0.36), 0.4)
    found = op.measure("ss_0", devices, str(tmp_path))
    high, low = found["pcur0"]["ids"], found["pcur1"]["ids"]
    say(f"{high * 1e9:.1f} nA and {low * 1e9:.1f} nA")
    # Weak inversion: 20 mV of gate drive is worth a factor between e^(20/45) and e^(20/25)
    assert 1.5 < high / low < 2.3
