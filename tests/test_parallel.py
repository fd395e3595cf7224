from hopvine import spice

CELL = """.subckt stage vdd vss in out
Nfoot_0 foot in vss vss nmos_lvt nfin=30 l=42n asej=3e-15 adej=3e-15 psej=1e-06 pdej=1e-06 $ 2 instances
Nfoot_1 foot in vss vss nmos_lvt nfin=30 l=42n asej=3e-15 adej=3e-15 psej=1e-06 pdej=1e-06
Nlong foot in vss vss nmos_lvt nfin=30 l=84n asej=3e-15 adej=3e-15 psej=1e-06 pdej=1e-06
Nother out in foot vss nmos_lvt nfin=30 l=42n asej=3e-15 adej=3e-15 psej=1e-06 pdej=1e-06
.ends
.subckt twin vdd vss in out
Nfoot_0 foot in vss vss nmos_lvt nfin=30 l=42n asej=3e-15 adej=3e-15 psej=1e-06 pdej=1e-06
.ends
"""


def devices(text):
    return [line for line in text.split("\n") if line.startswith("N")]


def test_parallel_instances_sum_fins_and_junctions():
    merged = devices(spice.merged_parallel(CELL))
    assert merged[0] == ("Nfoot_0 foot in vss vss nmos_lvt nfin=60 l=42n asej=6e-15 adej=6e-15 psej=2e-06 pdej=2e-06"
                         " $ 2 instances")
    assert len(merged) == 4


def test_other_length_nodes_or_cell_stay_apart():
    merged = devices(spice.merged_parallel(CELL))
    assert [line.split()[0] for line in merged] == ["Nfoot_0", "Nlong", "Nother", "Nfoot_0"]
    assert merged[-1].split()[6] == "nfin=30"


def test_unchanged_without_parallel_instances():
    single = CELL.replace("Nfoot_1 foot", "Nfoot_1 tail")
    assert spice.merged_parallel(single) == single


def test_continued_line_left_alone():
    continued = CELL.replace("Nfoot_1 foot in vss vss nmos_lvt nfin=30 l=42n asej=3e-15 adej=3e-15 psej=1e-06 pdej=1e-06",
                             "Nfoot_1 foot in vss vss nmos_lvt nfin=30 l=42n\n+ asej=3e-15 adej=3e-15 psej=1e-06 pdej=1e-06")
    assert len(devices(spice.merged_parallel(continued))) == 5
