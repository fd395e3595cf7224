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
    def point(folder, band, word, rises, transconductance, n):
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

    def point(folder, band, word, rises, transconductance, n):
        calls.append((Path(folder).name, word))
        if word > 1000:
            raise bench.spice.SimulationError("deck: ['Error: The operating point could not be simulated successfully.']")
        return {"word": word, "cpu": 1.0}

    monkeypatch.setattr(bench, "ring_point", point)
    monkeypatch.setattr(bench, "log", lambda *words: None)
    assert bench.oscillator_point(Path("band8_word1023"), 8, 1023)["word"] == 991
    assert calls == [("band8_word1023", 1023), ("band8_word1023_word991", 991)]


def test_other_failures_and_the_last_move_are_not_hidden(monkeypatch, tmp_path):
    def broken(folder, band, word, rises, transconductance, n):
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


# BEHAVIOURAL START

def behavioural_fit():
    words = np.linspace(0, 1023, 12)
    return {"n": 16, "target_hz": 4e9, "band": 7,
            "curve": {"voltage": 0.3315 + 9.6e-6 * words, "current": 810e-6 + 0.17e-6 * words,
                      "frequency": 3.76e9 + 0.6e6 * words}}


def test_behavioural_deck_seeds_itune_at_word_0(tmp_path):
    gains = {"ki_mantissa": 3, "ki_exponent": 7}
    seeded = bench.behavioural_deck(tmp_path, behavioural_fit(), gains, 400, "", "", 100e-12, 3e-9)
    assert ".nodeset v(itune)=0.3315\n" in seeded
    plain = bench.behavioural_deck(tmp_path, behavioural_fit(), gains, 400, "", "", 100e-12, 3e-9, seeded=False)
    assert ".nodeset" not in plain
    assert plain.replace("\n", "") == seeded.replace(".nodeset v(itune)=0.3315", "").replace("\n", "")


def test_a_behavioural_deck_without_an_operating_point_runs_unseeded(monkeypatch):
    monkeypatch.setattr(bench, "log", lambda *words: None)
    decks = []

    def simulate(folder, name, body):
        decks.append(body)
        if len(decks) == 1:
            raise bench.spice.SimulationError("deck: ['Error: Transient op failed, timestep too small']")
        return "log", 5.0

    monkeypatch.setattr(bench, "simulate", simulate)
    assert bench.behavioural_run("folder", "settle", lambda seeded: f"seeded={seeded}") == ("log", 5.0)
    assert decks == ["seeded=True", "seeded=False"]


def test_a_behavioural_deck_fails_after_both_starts_or_otherwise(monkeypatch):
    monkeypatch.setattr(bench, "log", lambda *words: None)
    decks = []

    def no_start(folder, name, body):
        decks.append(body)
        raise bench.spice.SimulationError("deck: ['Error: Transient op failed, timestep too small']")

    monkeypatch.setattr(bench, "simulate", no_start)
    with pytest.raises(bench.spice.SimulationError, match="op failed"):
        bench.behavioural_run("folder", "settle", lambda seeded: f"seeded={seeded}")
    assert decks == ["seeded=True", "seeded=False"]

    def no_measure(folder, name, body):
        decks.append(body)
        raise bench.spice.SimulationError("deck: ['Error: measure t_last failed']")

    decks.clear()
    monkeypatch.setattr(bench, "simulate", no_measure)
    with pytest.raises(bench.spice.SimulationError, match="t_last"):
        bench.behavioural_run("folder", "settle", lambda seeded: f"seeded={seeded}")
    assert decks == ["seeded=True"]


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


# DIVIDER PROGRAM AND NAMES AT N

@pytest.mark.parametrize("n, counts", [(10, (5, 0)), (11, (5, 1)), (13, (6, 1)), (16, (8, 0))])
def test_program_gives_n_as_2p_plus_s(n, counts):
    assert bench.program(n) == counts


@pytest.mark.parametrize("n", [9, 17, 12.0, "10", None, True])
def test_program_rejects_n_outside_the_range(n):
    with pytest.raises(ValueError):
        bench.program(n)


def test_program_levels_set_p_and_s():
    text = bench.program_levels(13)
    assert "vp0 p0_level 0 {vdd*0}" in text and "vp1 p1_level 0 {vdd*1}" in text and "vp2 p2_level 0 {vdd*1}" in text
    assert "vp3 p3_level 0 {vdd*0}" in text and "vs s_level 0 {vdd*1}" in text


def test_names_at_n10_carry_n_ahead_of_the_unit():
    assert bench.named("count_error", 10) == "count_error_n10"
    assert bench.named("correction_sign", 10) == "correction_sign_n10"
    assert bench.named("step_agreement_pct", 10) == "step_agreement_n10_pct"
    assert bench.named("drift_ps_per_cycle", 10) == "drift_n10_ps_per_cycle"
    assert bench.named("fit_probe_lsb", 13) == "fit_probe_n13_lsb"
    assert bench.named("probe_cpu_s", 10) == "probe_n10_cpu_s"


def test_names_at_n16_are_unchanged():
    for name in ("count_error", "step_agreement_pct", "fit_cpu_s"):
        assert bench.named(name, 16) == name


def test_names_reject_an_n_outside_the_range():
    with pytest.raises(ValueError):
        bench.named("count_error", 20)


def test_target_follows_n():
    assert bench.target_hz(10) == pytest.approx(2.5e9)
    assert bench.target_hz(16) == pytest.approx(4.0e9)


# FIT AGAINST PROBE

FIT = {"of_frequency": np.array([0.0, 2e6, 3.0e9]), "hz_per_lsb": 2e6}


def test_fit_probe_known_answer_and_sign():
    # The fit gives 3.8 GHz at word 400, so a probe 3 MHz faster is 1.5 LSB above it
    assert bench.fit_probe_lsb(FIT, 400, 3.803e9) == pytest.approx(1.5)
    assert bench.fit_probe_lsb(FIT, 400, 3.797e9) == pytest.approx(-1.5)


@pytest.mark.parametrize("word, probe_hz", [(400, float("nan")), (400, 0.0), (-1, 3.8e9), (1024, 3.8e9)])
def test_fit_probe_rejects_garbled_input(word, probe_hz):
    with pytest.raises(ValueError):
        bench.fit_probe_lsb(FIT, word, probe_hz)


def test_fit_probe_rejects_a_flat_fit():
    with pytest.raises(ValueError):
        bench.fit_probe_lsb(dict(FIT, hz_per_lsb=0.0), 400, 3.8e9)


# DIVIDER RATIO

def test_ratio_check_passes_n_and_fails_another():
    bench.checked_ratio(10.004, 10)
    with pytest.raises(bench.spice.SimulationError, match="divides by 16.000, not 10"):
        bench.checked_ratio(16.0, 10)


# FIT CORE

def test_the_fit_ring_drives_the_dividers_at_its_n():
    text = bench.fit_core("", 10)
    assert "xdivider vdd vss ph0 p0 p1 p2 p3 s div divider" in text
    assert "xmonitor vdd vss ph0 div8 div8" in text
    assert "vp0 p0_level 0 {vdd*1}" in text and "vp2 p2_level 0 {vdd*1}" in text and "vs s_level 0 {vdd*0}" in text
    assert "xcore vdd 0 en hold boost p0 p1 p2 p3 s w0 " in text


# GM SEGMENTS

def forced_record(path, ring_hz, segment, gm, start=1e-9):
    time = np.arange(0.0, start + 2 * segment, 1e-12)
    drive = np.where(time < start, 0.0, np.where(time < start + segment, 15e-3, -15e-3))
    ph0 = 0.35 + 0.35 * np.sin(2 * np.pi * ring_hz * time)
    current = 30e-6 + gm * drive
    columns = np.column_stack([time, ph0, current, 0.3 + drive, np.full(time.size, 0.3)])
    np.savetxt(path, columns)
    return start


@pytest.mark.parametrize("n, ring_hz", [(16, 4.0e9), (10, 2.47e9)])
def test_gm_known_answer_at_either_n(monkeypatch, tmp_path, n, ring_hz):
    monkeypatch.setattr(bench.spice, "corner", lambda: {"vdd": 0.7, "name": "tt"})
    segment = bench.gm_segment(n)
    start = forced_record(tmp_path / "gm.txt", ring_hz, segment, 0.5e-3)
    assert bench.transconductance_from(tmp_path / "gm.txt", start, segment) == pytest.approx(0.5e-3, rel=1e-3)


def test_gm_segments_grow_as_n_falls():
    assert bench.gm_segment(16) == pytest.approx(1e-9)
    assert bench.gm_segment(10) == pytest.approx(1.6e-9)


def test_a_slow_ring_in_a_short_segment_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(bench.spice, "corner", lambda: {"vdd": 0.7, "name": "tt"})
    start = forced_record(tmp_path / "gm.txt", 2.47e9, 1e-9, 0.5e-3)
    with pytest.raises(bench.spice.SimulationError, match="fewer than two ring cycles"):
        bench.transconductance_from(tmp_path / "gm.txt", start, 1e-9)


def test_a_falling_current_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(bench.spice, "corner", lambda: {"vdd": 0.7, "name": "tt"})
    start = forced_record(tmp_path / "gm.txt", 4e9, 1e-9, -0.5e-3)
    with pytest.raises(bench.spice.SimulationError, match="fell as vp rose"):
        bench.transconductance_from(tmp_path / "gm.txt", start, 1e-9)


# LOCKED EDGE

def test_locked_edge_at_n16_follows_the_start():
    # The CI run's probe at tt saw one divided edge at 3.700 ns, and the locked run started a period later
    assert bench.locked_edge([3.69975e-9], 4e-9) == pytest.approx(7.69975e-9)


def test_locked_edge_keeps_a_pair_ahead_of_the_release():
    # At N = 10 the probe's only divided edge fell after the start, so the run starts one period on
    assert bench.locked_edge([5.187e-9], 4e-9) == pytest.approx(9.187e-9)
    assert bench.locked_edge([2.5e-9, 6.5e-9], 4e-9) == pytest.approx(6.5e-9)
    assert bench.locked_edge([2.5e-9, 3.5e-9], 1e-9) == pytest.approx(4.5e-9)


@pytest.mark.parametrize("divided, period", [([], 4e-9), ([float("nan")], 4e-9), ([5e-9], 0.0), ([[5e-9]], 4e-9)])
def test_locked_edge_rejects_garbled_input(divided, period):
    with pytest.raises(ValueError):
        bench.locked_edge(divided, period)


# COUNT WINDOW

def test_transistor_run_stops_just_after_its_count_window():
    edges, release, _ = bench.reference(7.7e-9, bench.TRANSISTOR_CYCLES, 20e-12)
    close = bench.count_close(edges)
    assert close == pytest.approx(7.7e-9 + 9 * P + 20e-12 + P / 2)

    # The next reference edge, which the run no longer needs, would come half a period later
    assert close + bench.COUNT_MARGIN < edges[-1] + P
    assert release < 7.7e-9


def test_record_end_reads_the_last_point(tmp_path):
    (tmp_path / "transistor.txt").write_text("time v(ref) v(div)\n0 0 0\n1e-9 0.7 0\n2.5e-9 0.7 0.7\n")
    assert bench.record_end(tmp_path, "transistor") == pytest.approx(2.5e-9)


def test_record_end_of_a_missing_record_fails(tmp_path):
    with pytest.raises(ValueError):
        bench.record_end(tmp_path, "transistor")


def test_crossing_of_a_line_and_a_cubic():
    assert bench.crossing(np.array([1e6, 3.8e9]), 4.0e9) == pytest.approx(200.0)
    cubic = np.polyfit([0, 300, 600, 1023], [3.80e9, 3.95e9, 4.08e9, 4.20e9], 3)
    word = bench.crossing(cubic, 4.0e9)
    assert 300 < word < 600
    assert np.polyval(cubic, word) == pytest.approx(4.0e9)


@pytest.mark.parametrize("polynomial", [np.array([1e5, 3.0e9]), np.array([-1e3, 1.0e6, 3.9e9])])
def test_crossing_outside_or_twice_fails(polynomial):
    with pytest.raises(bench.spice.SimulationError):
        bench.crossing(polynomial, 4.0e9)


# FILTER

def test_filter_values_are_the_pump_cells():
    text = (Path(__file__).resolve().parent.parent / "circuits" / "charge_pump.sp").read_text()
    assert f"Rp vp vref {{{bench.R_FILTER / 1e3:g}k*rfactor}}" in text
    assert f"Cripple vp vref {{{bench.C_RIPPLE * 1e12:g}p*cfactor}}" in text
