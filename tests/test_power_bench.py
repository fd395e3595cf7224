import importlib.util
from pathlib import Path

BENCH = Path(__file__).resolve().parent.parent / "benches" / "power.py"
spec = importlib.util.spec_from_file_location("power_bench", BENCH)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def test_power_deck_takes_the_loop_bench_divider_program(tmp_path):
    for split in (True, False):
        body = bench.deck(tmp_path / f"split{split}", 3, 648, split=split)("", False)
        assert bench.loop.program_levels(bench.loop.N) in body
        assert "vp3 p3_level 0 {vdd*1}" in body and "vp2 p2_level 0 {vdd*0}" in body
        assert "vs s_level 0 {vdd*0}" in body
