"""Junction include on the extracted switch pair."""

import os
import subprocess

from irolatch import junctions, library, spice

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

DECK = """* Junctions attached to the extracted cts_pair
.lib cornerMOSlv.lib mos_tt
.lib cornerDIO.lib dio_tt
.include {netlist}
xdut in out p q vout vss cts_pair
Vin in 0 0.4
Vout out 0 0.8
Vp p 0 0.4
Vq q 0 0.8
Vvout vout 0 1.2
Vvss vss 0 0
.include {include}
.control
set num_threads=1
listing expand
op
print v(xdut.bn1) v(xdut.wp1)
.endc
.end
"""


def test_include_reaches_the_extracted_nets(tmp_path):
    print("extracting cts_pair with signoff")
    result = subprocess.run(["signoff", "extract", "signoff/pump.toml", "cts_pair"], cwd=ROOT,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    netlist = os.path.join(ROOT, "build", "extracted", "cts_pair.spice")
    assert os.path.isfile(netlist)

    print("writing the junction include")
    library.write_junctions(os.path.join(ROOT, "build", "gds"), str(tmp_path), ["cts_pair"])
    include = tmp_path / "cts_pair.spice"
    nodes = []
    for line in include.read_text().splitlines():
        if line.startswith("X"):
            words = [word for word in line.split()[1:] if "=" not in word]
            nodes += words[:-1]

    print("running ngspice with the include")
    output = spice.run(DECK.format(netlist=netlist, include=include), str(tmp_path / "run"))
    own = [line.split()[0] for line in include.read_text().splitlines() if line.startswith("X")]
    floating = junctions.unattached(output, nodes, own)
    print(f"junction nodes {sorted(set(nodes))}, touched by nothing else: {floating}")
    assert floating == []
