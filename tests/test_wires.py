import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

from wires import OTHER_SPELLING, SOURCES, scaled  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


# SCALING

def test_every_kind_of_wire_load_scales():
    text = """.subckt block vdd vss in out wire=1
Cwa a vss {0.15f*wire}
Cwb b vss { 0.15f * wire }
.ends
.param wire=1
xblock vdd 0 in out block wire=1
cmid mid 0 0.15f
lines += ["Cmid mid vss 0.15f", ".ends"]
{chr(10).join(f"cw{net} {net} 0 0.15f" for net in nets)}
"""
    new, counts = scaled(text)
    assert counts == {"parameters": 3, "capacitors": 3, "through_parameter": 2}
    assert "wire=1" not in new
    assert "0.15f\"" not in new and " 0.15f\n" not in new
    assert new.count("0.3f") == 3
    assert new.count("wire=2") == 3


def test_other_values_stay():
    text = "cspine ph0 0 20f\nCsource enin 0 1f\nsettle = 0.15e-9\nwire=10\nwire=1.5\nc1 a 0 10.15f\n"
    new, counts = scaled(text)
    assert new == text
    assert counts == {"parameters": 0, "capacitors": 0, "through_parameter": 0}


def test_tree_holds_no_other_spelling():
    for pattern in SOURCES:
        for path in ROOT.glob(pattern):
            assert not OTHER_SPELLING.findall(path.read_text()), path
