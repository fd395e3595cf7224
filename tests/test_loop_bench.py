import importlib.util
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "loop.py"
spec = importlib.util.spec_from_file_location("loop_bench", BENCH)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

P = 4e-9


# CYCLE SLIPS

def test_lock_with_an_error_that_changes_sign_is_no_slip():
    ref = np.arange(12) * P
    error = np.linspace(3e-12, -3e-12, ref.size)
    assert bench.cycle_slips(ref, ref + error, 0.5 * P) == 0


def test_large_error_pulled_in_by_the_pfd_is_no_slip():
    ref = np.arange(12) * P

    # The divided clock leads its paired reference edge by 0.75 of a period and is pulled back
    div = ref - np.linspace(0.75, 0.0, ref.size) * P
    assert bench.cycle_slips(ref, div, 0.5 * P) == 0


def test_a_third_edge_while_saturated_is_one_slip():
    ref = np.array([0.0, 1.0, 2.0, 3.0]) * P
    div = np.array([0.5, 0.6, 0.7, 1.5, 2.5]) * P
    assert bench.cycle_slips(ref, div, 0.55 * P) == 1

    # The same with the roles of the clocks swapped
    assert bench.cycle_slips(div, ref, 0.55 * P) == 1


def test_a_steady_frequency_error_slips_in_either_direction():
    ref = np.arange(20) * P
    fast = 0.1 * P + np.arange(26) * 0.75 * P
    slow = 0.1 * P + np.arange(15) * 1.3 * P
    assert bench.cycle_slips(ref, fast, 0.5 * P) >= 4
    assert bench.cycle_slips(ref, slow, 0.5 * P) >= 3


def test_slips_before_the_start_are_not_counted():
    ref = np.array([0.0, 1.0, 2.0, 3.0]) * P
    div = np.array([0.5, 0.6, 0.7, 1.5, 2.5]) * P
    assert bench.cycle_slips(ref, div, 0.75 * P) == 0


@pytest.mark.parametrize("ref, div, after", [
    ([0.0], [0.5 * P, 1.5 * P], 0.7 * P),
    ([0.0, P, 2 * P], [], P),
    ([0.0, 2 * P, P], [0.5 * P, 1.5 * P], 0.7 * P),
    ([0.0, P, 2 * P], [1.5 * P, 0.5 * P], 0.7 * P),
    ([0.0, P, float("nan")], [0.5 * P, 1.5 * P], 0.7 * P),
    ([0.0, P, 2 * P], [0.5 * P, 1.5 * P], 3 * P),
    ([0.0, P, 2 * P], [0.5 * P, 1.5 * P], float("nan")),
])
def test_cycle_slips_rejects_garbled_records(ref, div, after):
    with pytest.raises(ValueError):
        bench.cycle_slips(ref, div, after)


# POINTS WITHOUT AN OPERATING POINT

def no_operating_point_below(limit, calls):
    def point(folder, band, word, rises, transconductance):
        calls.append((Path(folder).name, word))
        if word < limit:
            raise bench.spice.SimulationError("deck: ['Error: Transient op failed, timestep too small']")
        return {"word": word, "frequency": 4e9 + word, "cpu": 1.0}
    return point


def test_a_point_without_an_operating_point_moves_inward(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(bench, "ring_point", no_operating_point_below(40, calls))
    monkeypatch.setattr(bench, "log", lambda *words: None)
    point = bench.oscillator_point(tmp_path / "band3_word0", 3, 0)
    assert point["word"] == 64
    assert calls == [("band3_word0", 0), ("band3_word0_word32", 32), ("band3_word0_word64", 64)]


def test_the_top_word_moves_down(monkeypatch):
    calls = []

    def point(folder, band, word, rises, transconductance):
        calls.append((Path(folder).name, word))
        if word > 1000:
            raise bench.spice.SimulationError("deck: ['Error: The operating point could not be simulated successfully.']")
        return {"word": word, "cpu": 1.0}

    monkeypatch.setattr(bench, "ring_point", point)
    monkeypatch.setattr(bench, "log", lambda *words: None)
    assert bench.oscillator_point(Path("band8_word1023"), 8, 1023)["word"] == 991
    assert calls == [("band8_word1023", 1023), ("band8_word1023_word991", 991)]


def test_other_failures_and_the_last_move_are_not_hidden(monkeypatch, tmp_path):
    def broken(folder, band, word, rises, transconductance):
        raise bench.spice.SimulationError("measure frequency failed")

    monkeypatch.setattr(bench, "ring_point", broken)
    with pytest.raises(bench.spice.SimulationError, match="measure frequency"):
        bench.oscillator_point(tmp_path / "a", 3, 0)

    monkeypatch.setattr(bench, "ring_point", no_operating_point_below(2000, []))
    monkeypatch.setattr(bench, "log", lambda *words: None)
    with pytest.raises(bench.spice.SimulationError, match="Transient op failed"):
        bench.oscillator_point(tmp_path / "b", 3, 0)


# HELD START

def test_held_start_holds_every_level_and_kicks_the_ring(monkeypatch):
    monkeypatch.setattr(bench.spice, "corner", lambda: {"vdd": 0.7, "name": "tt"})
    text = bench.held_start({f"xcore.n{index}": 0.1 * index for index in range(10)} | {"itune": 0.31})
    lines = text.splitlines()
    assert lines[0].startswith(".ic v(itune)=0.31 ")
    assert len(lines) == 3 and lines[-1].startswith(".ic v(xcore.xosc.p0)=0.484 ")
    assert "v(xcore.n9)=0.9" in lines[1]
    assert text.count("v(xcore.n") == 10


def test_a_deck_that_fails_to_start_holds_the_free_levels_then_takes_uic(monkeypatch):
    monkeypatch.setattr(bench.spice, "corner", lambda: {"vdd": 0.7, "name": "tt"})
    monkeypatch.setattr(bench, "log", lambda *words: None)
    decks = []

    def simulate(folder, name, body):
        decks.append(body)
        if len(decks) < 4:
            raise bench.spice.SimulationError("deck: ['Error: Transient op failed, timestep too small']")
        return "log", 5.0

    monkeypatch.setattr(bench, "simulate", simulate)
    text, used = bench.started("folder", "probe", lambda start, uic: f"{start}\nuic={uic}", lambda: ({"vp": 0.3}, 2.0))
    assert (text, used) == ("log", 7.0)
    assert decks[0].startswith(".ic v(xcore.xosc.p0)=0.484 ") and decks[0].endswith("uic=False")
    assert decks[1].startswith(".ic v(xcore.xosc.p0)=0.350 ") and decks[1].endswith("uic=False")
    assert decks[2].startswith(".ic v(vp)=0.3\n") and decks[2].endswith("uic=False")
    assert decks[3].startswith(".ic v(vp)=0.3\n") and decks[3].endswith("uic=True")


def test_a_deck_that_fails_otherwise_is_not_restarted(monkeypatch):
    monkeypatch.setattr(bench.spice, "corner", lambda: {"vdd": 0.7, "name": "tt"})

    def simulate(folder, name, body):
        raise bench.spice.SimulationError("deck: ['Error: measure t_last failed']")

    monkeypatch.setattr(bench, "simulate", simulate)
    with pytest.raises(bench.spice.SimulationError, match="t_last"):
        bench.started("folder", "probe", lambda start, uic: start, lambda: pytest.fail("no free operating point needed"))


# STEP AGREEMENT

def test_agreement_cancels_what_the_runs_share():
    model_late = np.array([0.0, 0.0, -10.0, -6.0, -3.0])
    model_early = -model_late
    shared = np.array([4.0, 5.0, 6.0, 7.0, 8.0])  # start error, offset and drift
    late, early = model_late + shared, model_early + shared
    assert bench.step_agreement(late, early, model_late, model_early) == pytest.approx(0.0)


def test_agreement_known_answer_and_sign():
    model_late = np.array([0.0, 0.0, -10.0, -6.0, -3.0])
    model_early = -model_late
    late = model_late.copy()
    late[3] += 2.0  # the difference of the runs is 2 off the model's 12 at cycle 3, of a largest 20
    assert bench.step_agreement(late, model_early, model_late, model_early) == pytest.approx(10.0)
    # Swapping the runs against the model puts them a whole step apart
    assert bench.step_agreement(model_early, model_late, model_late, model_early) == pytest.approx(200.0)


def test_agreement_takes_the_worst_cycle_in_either_order():
    model_late = np.array([0.0, 0.0, -10.0, -6.0, -3.0])
    model_early = -model_late
    for gaps in ((1.0, 3.0), (3.0, 1.0)):
        late = model_late.copy()
        late[2] += gaps[0]
        late[4] += gaps[1]
        assert bench.step_agreement(late, model_early, model_late, model_early) == pytest.approx(15.0)


def test_agreement_ignores_cycles_before_the_step():
    model_late = np.array([0.0, 0.0, -10.0, -6.0, -3.0])
    late = model_late.copy()
    late[0] += 50.0
    assert bench.step_agreement(late, -model_late, model_late, -model_late) == pytest.approx(0.0)


@pytest.mark.parametrize("records", [
    ([1.0, 2.0, 3.0], [1.0, 2.0], [1.0, 2.0, 3.0], [1.0, 2.0, 3.0]),
    ([1.0, 2.0, np.nan], [0.0, 0.0, 0.0], [1.0, 2.0, 3.0], [0.0, 0.0, 0.0]),
    ([1.0, 2.0], [0.0, 0.0], [1.0, 2.0], [0.0, 0.0]),
    ([1.0, 2.0, 3.0], [0.0, 0.0, 0.0], [1.0, 1.0, 1.0], [1.0, 1.0, 1.0]),
])
def test_agreement_rejects_garbled_records(records):
    with pytest.raises(ValueError):
        bench.step_agreement(*records)
