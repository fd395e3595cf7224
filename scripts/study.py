"""Runs of `signoff sim` for the studies outside CI, and what they printed."""

import re
import shlex
import subprocess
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
    result = subprocess.run(words, cwd=root, capture_output=True, text=True)
    (out.parent / f"{out.name}.log").write_text(result.stdout + result.stderr)
    figures = [line for line in result.stdout.splitlines() if line.startswith(f"{bench} {corner}")]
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
        "status": result.returncode,
        "figures": figures[-1] if figures else "",
        "rows": rows,
        "tail": result.stdout.strip().splitlines()[-3:] + result.stderr.strip().splitlines()[-3:],
    }


def run_all(jobs, workers):
    """Each job holds the arguments of run(); one signoff process a worker."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda job: run(*job), jobs))
