from hopvine import spice

NETLIST = """.subckt cell vdd vss in out
Nn out in vss vss nmos_lvt nfin=4 l=21n $ sized for the load
Np out in vdd vdd pmos_lvt nfin=4 l=21n delvtrand=0.5
.ends
"""


def test_offset_goes_ahead_of_an_inline_comment():
    lines = spice.with_mismatch(NETLIST, 1).split("\n")
    assert "delvtrand=" in lines[1].split(" $ ")[0]
    assert lines[1].endswith(" $ sized for the load")


def test_every_transistor_gets_one_offset():
    lines = spice.with_mismatch(NETLIST, 1).split("\n")
    devices = [line for line in lines if line.startswith("N")]
    assert all(line.count("delvtrand=") == 1 for line in devices)
    assert "delvtrand=0.5" not in lines[2]


def test_offsets_follow_the_seed():
    assert spice.with_mismatch(NETLIST, 3) == spice.with_mismatch(NETLIST, 3)
    assert spice.with_mismatch(NETLIST, 3) != spice.with_mismatch(NETLIST, 4)
