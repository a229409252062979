"""ngspice runs with the kit's models."""

import pytest

from irolatch import spice

DIVIDER = """* Divider
v1 a 0 1.0
r1 a b 1k
r2 b 0 3k
.control
set num_threads=1
op
print v(b)
let half = v(b)
echo "half = $&half"
.endc
.end
"""


def test_values_reads_printed_numbers():
    print("reading printed values")
    output = "out_high = 5.2e-01\nout_low=-1.13e-1\nnoise\nout_high = 0.75\n"
    assert spice.values(output, ["out_high", "out_low"]) == {"out_high": 0.75, "out_low": -0.113}


@pytest.mark.parametrize("output", ["", "out_high = \n", "out_high = volts\n", "\x00\x17garbled"])
def test_values_refuses_a_missing_or_garbled_value(output):
    print(f"reading {output!r}")
    with pytest.raises(spice.SimulationError, match="no value of out_high"):
        spice.values(output, ["out_high"])


def test_run_gives_the_hand_calculated_divider(tmp_path):
    print("running a resistive divider, 1 V across 1k and 3k")
    output = spice.run(DIVIDER, str(tmp_path), kit=False)
    assert spice.values(output, ["half"])["half"] == pytest.approx(0.75, rel=1e-6)


def test_run_fails_on_a_broken_deck(tmp_path):
    print("running a deck with an unknown model")
    with pytest.raises(spice.SimulationError):
        spice.run("* broken\nm1 d g s b nokit_nmos w=1u l=1u\n.op\n.end\n", str(tmp_path), kit=False)


def test_run_loads_the_kit_models(tmp_path):
    print("running one kit NMOS at tt")
    deck = ("* one NMOS\n.lib cornerMOSlv.lib mos_tt\nvd d 0 0.4\nvg g 0 0.4\n"
            "xm d g 0 0 sg13_lv_nmos w=1u l=0.13u ng=1\n.control\nset num_threads=1\nop\n"
            "let current = -i(vd)\necho \"current = $&current\"\n.endc\n.end\n")
    current = spice.values(spice.run(deck, str(tmp_path)), ["current"])["current"]
    print(f"drain current {current:.3e} A")
    assert 1e-8 < current < 1e-4
