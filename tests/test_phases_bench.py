import importlib.util
import re
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "phases.py"
spec = importlib.util.spec_from_file_location("phases_bench", BENCH)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

VDD = 0.7


@pytest.fixture
def corner(monkeypatch, tmp_path):
    for name, value in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", "cells.spice"), ("SIGNOFF_DIR", "."),
                        ("SIGNOFF_CORNER", "tt"), ("SIGNOFF_VDD", str(VDD)), ("SIGNOFF_TEMP", "25")):
        monkeypatch.setenv(name, str(tmp_path / value) if value.endswith(".spice") or value == "." else value)


def source(text, name):
    match = re.search(rf"(?m)^v{name} {name}_level 0 (.*)$", text)
    assert match, f"no source for {name}"
    return match[1]


def pwl(text, name):
    return [float(word) for word in re.fullmatch(r"pwl\((.*)\)", source(text, name))[1].split()]


# SWITCHED LINES

def test_lines_switch_from_the_first_setting_to_the_second(corner):
    text = bench.setting_lines([(0, 3, 653), (1e-12, 5, 300)])

    # word 653 is 1010001101 and 300 is 0100101100
    assert pwl(text, "w0") == pytest.approx([0, VDD, 1e-12, VDD, 11e-12, 0])
    assert pwl(text, "w5") == pytest.approx([0, 0, 1e-12, 0, 11e-12, VDD])
    assert pwl(text, "w9") == pytest.approx([0, VDD, 1e-12, VDD, 11e-12, 0])
    assert source(text, "w2") == "{vdd*1}"
    assert source(text, "w4") == "{vdd*0}"
    assert pwl(text, "t3") == pytest.approx([0, 0, 1e-12, 0, 11e-12, VDD])
    assert pwl(text, "t4") == pytest.approx([0, 0, 1e-12, 0, 11e-12, VDD])
    assert source(text, "t2") == "{vdd*1}"
    assert source(text, "t5") == "{vdd*0}"


def test_lines_of_one_setting_are_steady(corner):
    text = bench.setting_lines([(0, 0, 1023)])
    assert all(source(text, f"w{bit}") == "{vdd*1}" for bit in range(bench.BITS))
    assert all(source(text, f"t{index}") == "{vdd*0}" for index in range(bench.UNITS))


@pytest.mark.parametrize("schedule", [[], [(1e-12, 3, 653)], [(0, 3, 653), (0, 4, 653)], [(0, 3, 653), (2e-12, 4, 1), (1e-12, 5, 2)]])
def test_lines_reject_a_garbled_schedule(corner, schedule):
    with pytest.raises(bench.spice.SimulationError):
        bench.setting_lines(schedule)


# OFFSETS

NETLIST = """.subckt ring vdd vss a b
Nfoot a b vss vss nmos_lvt nfin=30 l=42n
Nhead a b vdd vdd pmos_lvt nfin=30 l=42n
.ends
.subckt bias vdd vss en i
Nmirror i i vss vss nmos_lvt nfin=8 l=42n
.ends
.subckt integral_dac vdd vss w i
Nunit i w vss vss nmos_lvt nfin=2 l=42n
.ends
.subckt transconductor vdd vss p i
Nfol i p vss vss nmos_slvt nfin=64 l=42n
.ends
.subckt charge_pump vdd vss up vp
Nsource vp up vdd vdd pmos_lvt nfin=4 l=21n
.ends
"""


def offsets(text):
    return dict(re.findall(r"(?m)^(N\w+) .* delvtrand=(\S+)", text))


def test_a_seed_is_the_same_part_with_its_tuning_path_seeded():
    plain = offsets(bench.with_offsets(NETLIST, 7))
    seeded = offsets(bench.with_offsets(NETLIST, 7, tuning=True))
    assert set(plain) == {"Nfoot", "Nhead"}
    assert set(seeded) == {"Nfoot", "Nhead", "Nmirror", "Nunit", "Nfol", "Nsource"}
    assert all(seeded[name] == plain[name] for name in plain)
    assert offsets(bench.with_offsets(NETLIST, 8, tuning=True))["Nunit"] != seeded["Nunit"]
    assert offsets(bench.with_offsets(NETLIST, 8))["Nfoot"] != plain["Nfoot"]


def test_offsets_need_every_tuning_cell():
    with pytest.raises(bench.spice.SimulationError):
        bench.with_offsets(NETLIST.replace("integral_dac", "other_dac"), 7, tuning=True)


# BAND MAP

TABLE = [(0, 3.0e9), (500, 4.0e9), (1023, 5.0e9)]


def test_band_scale_follows_the_bands_run(corner):
    band_map = bench.BandMap(3, TABLE, 500, [(4, 4.0e9 / 1.08), (7, 4.0e9 / 1.4), (2, 4.0e9 / 0.9)])
    assert band_map.scale(3) == pytest.approx(1.0)
    assert band_map.scale(4) == pytest.approx(1.08)
    assert band_map.scale(5) == pytest.approx(1.08 + 0.32 / 3)
    assert band_map.scale(9) == pytest.approx(1.4 + 2 * 0.32 / 3)
    assert band_map.scale(0) == pytest.approx(0.7)
    assert band_map.at(4, 500) == pytest.approx(4.0e9 / 1.08)


def test_band_scale_does_not_depend_on_the_order_of_the_bands(corner):
    others = [(4, 4.0e9 / 1.08), (7, 4.0e9 / 1.4), (2, 4.0e9 / 0.9)]
    forward = bench.BandMap(3, TABLE, 500, others)
    backward = bench.BandMap(3, TABLE, 500, others[::-1])
    assert [forward.scale(code) for code in range(32)] == pytest.approx([backward.scale(code) for code in range(32)])


@pytest.mark.parametrize("others", [[], [(3, 3.7e9)], [(4, 3.7e9), (4, 3.6e9)], [(4, 4.1e9)], [(4, 3.7e9), (7, 3.8e9)]])
def test_band_map_rejects_garbled_bands(corner, others):
    with pytest.raises(bench.spice.SimulationError):
        bench.BandMap(3, TABLE, 500, others)
