import re
from pathlib import Path

import pytest

from hopvine.junction import END, SHARED, annotate, check, missing_parameters, region, terminal_kind

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


def params(line):
    return {key: float(value) for key, value in re.findall(r"\b(asej|adej|psej|pdej)=(\S+)", line)}


# THE RULE

def test_shared_region_of_a_hundred_fins():
    area, perimeter = region(100, SHARED)
    assert area == pytest.approx(100 * 6.5e-9 * 33e-9 / 2, rel=1e-9)   # 1.0725e-14 m2
    assert perimeter == pytest.approx(100 * 33e-9, rel=1e-9)            # 3.3 um


def test_end_region_of_one_fin():
    area, perimeter = region(1, END)
    assert area == pytest.approx(6.5e-9 * 33e-9, rel=1e-9)
    assert perimeter == pytest.approx(2 * 33e-9 + 6.5e-9, rel=1e-9)


def test_an_end_owns_more_than_a_shared_region():
    assert region(1, END)[1] > 2 * region(1, SHARED)[1]


@pytest.mark.parametrize("nfin", [0, -2, 2.5, "4"])
def test_region_rejects_a_bad_fin_count(nfin):
    with pytest.raises(ValueError):
        region(nfin, SHARED)


def test_region_rejects_an_unknown_kind():
    with pytest.raises(ValueError):
        region(2, "half")


def test_kinds_of_a_one_fin_stack():
    assert terminal_kind(1, "mid", 2, 0, {"a", "y"}) == SHARED   # inner node of a stack
    assert terminal_kind(1, "vss", 3, 0, set()) == SHARED        # rail
    assert terminal_kind(1, "y", 3, 0, {"y"}) == END             # output at a diffusion break
    assert terminal_kind(1, "mid", 2, 1, set()) == END           # a node that drives a gate is no stack's
    assert terminal_kind(8, "y", 1, 0, {"y"}) == SHARED          # folded device


# THE ANNOTATION

def test_annotate_gives_a_stack_its_shared_inner_node():
    text = annotate((CASES / "junction_stack.sp").read_text())
    lines = {line.split()[0]: params(line) for line in text.splitlines() if line.startswith("N")}
    end_area, end_side = region(1, END)
    half_area, half_side = region(1, SHARED)
    assert lines["Nn1"]["adej"] == pytest.approx(end_area, rel=1e-3)     # drain on the output
    assert lines["Nn1"]["psej"] == pytest.approx(half_side, rel=1e-3)    # source on the inner node
    assert lines["Nn2"]["pdej"] == pytest.approx(half_side, rel=1e-3)
    assert lines["Nn2"]["psej"] == pytest.approx(half_side, rel=1e-3)    # on the rail
    assert lines["Np1"]["pdej"] == pytest.approx(end_side, rel=1e-3)
    assert not check(text)


def test_annotate_keeps_a_line_that_has_all_four():
    line = "Nx d g s b nmos_lvt nfin=4 l=21n asej=1e-16 adej=2e-16 psej=3e-8 pdej=4e-8 $ hand-set"
    text = f".subckt x d g s b\n{line}\n.ends\n"
    assert annotate(text) == text


def test_annotate_refuses_a_line_with_some_of_the_four():
    text = ".subckt x d g s b\nNx d g s b nmos_lvt nfin=4 l=21n asej=1e-16\n.ends\n"
    with pytest.raises(ValueError, match="only some"):
        annotate(text)


def test_annotate_refuses_a_device_without_nfin():
    text = ".subckt x d g s b\nNx d g s b nmos_lvt l=21n\n.ends\n"
    with pytest.raises(ValueError, match="nfin"):
        annotate(text)


# THE CHECK OF EVERY SUBCIRCUIT

def test_known_bad_case_is_caught():
    bad = check((CASES / "junction_missing.sp").read_text())
    assert [number for number, _line in bad] == [4]
    assert missing_parameters(bad[0][1]) == ["pdej"]


def test_check_refuses_a_device_line_it_cannot_read():
    with pytest.raises(ValueError, match="cannot read"):
        check("Nbroken d g nmos_lvt nfin=2\n")


def test_every_transistor_in_circuits_carries_its_junctions():
    files = sorted((ROOT / "circuits").glob("*.sp"))
    assert files, "no subcircuits found in circuits/"
    devices = 0
    for path in files:
        text = path.read_text()
        assert not check(text), f"{path.name}: transistor lines without junction parameters"
        devices += sum(1 for line in text.splitlines() if re.search(r"\b[np]mos_", line) and not line.startswith("*"))
    assert devices > 1000
