import pytest

from model.logic import REFINE_CYCLES, Monitor, Tracker, divider_program, monitor_window

UP = {b: 600 + b for b in range(1, 32)}
DOWN = {b: 400 - b for b in range(31)}


def tracker(band, word, mantissa=4, exponent=2):
    return Tracker(band, word, UP, DOWN, mantissa, exponent)


def test_word_steps_one_lsb_each_way():
    t = tracker(10, 500)
    assert t.clock(False) == (501, 10)
    assert t.clock(True) == (500, 10)
    assert t.clock(True) == (499, 10)


def test_handover_up_waits_one_edge_after_960():
    t = tracker(10, 959)
    assert t.clock(False) == (960, 10)
    assert t.clock(False) == (610, 9)


def test_handover_down_below_64():
    t = tracker(10, 64)
    assert t.clock(True) == (63, 10)
    assert t.clock(True) == (390, 11)


def test_one_handover_in_64_cycles():
    t = tracker(10, 959, mantissa=15, exponent=2)
    t.step_up[10] = 959
    t.clock(False)
    assert t.clock(False) == (959, 9)
    moves = [t.clock(False) for _ in range(64)]
    assert all(band == 9 for _, band in moves[:63])
    assert moves[63][1] == 8, "second hand-over not taken at the 64th edge"


def test_ends_saturate_with_no_band_left():
    t = tracker(0, 1020, mantissa=15, exponent=2)
    for _ in range(10):
        word, band = t.clock(False)
    assert (word, band) == (1023, 0)
    t = tracker(31, 3, mantissa=15, exponent=2)
    for _ in range(10):
        word, band = t.clock(True)
    assert (word, band) == (0, 31)


def test_band_31_is_reached_and_left():
    t = tracker(30, 64)
    assert t.clock(True) == (63, 30)
    assert t.clock(True) == (370, 31)
    t = tracker(31, 959)
    assert t.clock(False) == (960, 31)
    assert t.clock(False) == (631, 30)


def test_entry_refined_1024_cycles_after_its_handover():
    assert REFINE_CYCLES == 1024
    t = tracker(10, 960, mantissa=1, exponent=7)
    assert t.clock(False) == (610, 9)
    for _ in range(1023):
        t.clock(False)
        assert t.step_up[10] == 610
    # 32 decisions of 1 LSB, 16 of 1/2 and 15 of 1/4 in the gear, then 960 of 1/128
    assert t.word == 610 + 32 + 8 + 3 + 8
    t.clock(False)
    assert t.step_up[10] == 661
    assert t.step_down == DOWN, "the other direction moved"


def test_gear_steps_after_a_handover():
    t = tracker(10, 960, mantissa=1, exponent=9)
    t.clock(False)
    words = [t.clock(False)[0] for _ in range(70)]
    assert words[:3] == [611, 612, 613] and words[31] == 642
    assert words[32:36] == [642, 643, 643, 644] and words[47] == 650
    assert words[62] == 653 and words[63:] == [653] * 7

    early = tracker(10, 960, mantissa=1, exponent=9)
    early.clock(False)
    assert [early.clock(True)[0] for _ in range(4)] == [609, 608, 607, 606]


def test_boost_covers_the_pulses_of_the_holdoff():
    t = tracker(10, 960)
    assert not t.boost
    t.clock(False)
    assert t.band == 9 and not t.boost, "the hand-over's own pulse starts before the boost"
    boosted = []
    for _ in range(70):
        t.clock(False)
        boosted.append(t.boost)
    assert boosted == [True] * 62 + [False] * 8


def test_later_handover_cancels_pending_refinement():
    t = tracker(10, 959, mantissa=15, exponent=2)
    t.clock(False)
    t.clock(False)
    for _ in range(200):
        t.clock(True)
    assert t.band == 10, "no hand-over down"
    for _ in range(5000):
        t.clock(False)
    assert t.step_up[10] == 610, "the cancelled refinement was written"


def test_bad_arguments_fail():
    with pytest.raises(ValueError):
        Tracker(32, 500, UP, DOWN, 1, 5)
    with pytest.raises(ValueError):
        Tracker(3, 1024, UP, DOWN, 1, 5)
    with pytest.raises(KeyError):
        Tracker(3, 500, {1: 5}, DOWN, 1, 5)
    with pytest.raises(ValueError):
        Tracker(3, 500, UP, DOWN, 16, 5)


def test_divider_program():
    assert divider_program(16) == (8, 0)
    assert divider_program(13) == (6, 1)
    assert divider_program(10) == (5, 0)
    assert all(2 * p + s == n for n in range(10, 17) for p, s in [divider_program(n)])
    for bad in (9, 17, 12.5, True):
        with pytest.raises(ValueError):
            divider_program(bad)


def test_monitor_window():
    assert monitor_window(2048, 512, 16) == (0, 0, False)
    assert monitor_window(1283, 600, 10) == (3, 176, False)
    assert monitor_window(1276, 0, 10) == (-4, -1024, True)
    monitor = Monitor(13)
    assert monitor.window(1670, 512)[2] is True
    assert monitor.window(1664, 512)[2] is True
    monitor.clear()
    assert monitor.window(1664, 512)[2] is False
    with pytest.raises(ValueError):
        monitor_window(2048, 512, 17)


# KI AFTER RESET

def reset_value(text, name):
    import re
    found = re.findall(rf"^\s*{name}\s*<=\s*4'd(\d+);", text, re.M)
    if len(found) != 1:
        raise ValueError(f"{name}: {len(found)} reset assignments with a 4-bit literal")
    return int(found[0])


def test_reset_ki_is_the_registers_own():
    from pathlib import Path
    from model import logic
    text = (Path(__file__).resolve().parent.parent / "rtl" / "registers.sv").read_text()
    block = text[text.index("if (!rst_n) begin"):text.index("end else begin")]
    assert reset_value(block, "ki_mantissa") == logic.RESET_KI_MANTISSA
    assert reset_value(block, "ki_exponent") == logic.RESET_KI_EXPONENT


def test_reset_value_rejects_a_missing_or_doubled_assignment():
    with pytest.raises(ValueError):
        reset_value("ki_exponent <= 4'd5;", "ki_mantissa")
    with pytest.raises(ValueError):
        reset_value("ki_mantissa <= 4'd1;\nki_mantissa <= 4'd2;", "ki_mantissa")
