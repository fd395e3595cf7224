"""Runs of `signoff sim` for the studies outside CI, and what they printed."""

import os
import re
import shlex
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/hopvine.toml"
ROW = re.compile(r"^\| (?!Row \|)(?!---)(.+)$", re.M)
CELL = re.compile(r"(?<!\\)\|")  # a cell may hold an escaped bar, as in |mean|


class StudyError(RuntimeError):
    pass


def command(bench, corner, settings, out, config=CONFIG):
    words = ["signoff", "sim", config, bench, "--corner", corner, "--out", str(out)]
    for name, value in settings:
        words += ["--at", f"{name}={value}"]
    return words


def run(bench, corner, settings, out, root=ROOT, config=CONFIG):
    """One bench at one corner. Returns the command, its printed figures and signoff's own table rows."""
    out = Path(out)
    words = command(bench, corner, settings, out, config)
    out.parent.mkdir(parents=True, exist_ok=True)
    printed, errors = out.parent / f"{out.name}.stdout", out.parent / f"{out.name}.stderr"

    # wait4 gives this run's own CPU, with the ngspice processes that signoff reaped
    started = time.monotonic()
    with open(printed, "w") as stdout, open(errors, "w") as stderr:
        process = subprocess.Popen(words, cwd=root, stdout=stdout, stderr=stderr)
        _, status, usage = os.wait4(process.pid, 0)
    wall = time.monotonic() - started
    output, error = printed.read_text(), errors.read_text()
    printed.unlink()
    errors.unlink()
    (out.parent / f"{out.name}.log").write_text(output + error)
    figures = [line for line in output.splitlines() if line.startswith(f"{bench} {corner}")]
    table = out / "spec" / "table.md"
    rows = []
    if table.exists():
        for match in ROW.finditer(table.read_text()):
            cells = [cell.strip() for cell in CELL.split(match[1].rstrip("|"))]
            if len(cells) != 8:
                raise StudyError(f"{table}: row of {len(cells)} cells")
            rows.append(cells)
    return {
        "bench": bench,
        "corner": corner,
        "settings": settings,
        "command": shlex.join(words[:6] + words[8:]),
        "status": os.waitstatus_to_exitcode(status),
        "figures": figures[-1] if figures else "",
        "rows": rows,
        "tail": output.strip().splitlines()[-3:] + error.strip().splitlines()[-3:],
        "cpu_s": usage.ru_utime + usage.ru_stime,
        "wall_s": wall,
    }


def run_all(jobs, workers):
    """Each job holds the arguments of run(); one signoff process a worker."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda job: run(*job), jobs))
