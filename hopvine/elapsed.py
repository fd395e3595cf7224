import math
import re

# This ngspice build reports no CPU time to a deck, so the deck benches end their control
# section with "rusage totalcputime", which prints the elapsed seconds of the ngspice process.
# With one ngspice run a core the two agree.
LINE = re.compile(r"^Total elapsed time \(seconds\) = (.*)$", re.MULTILINE)


def elapsed_seconds(text):
    """The one rusage elapsed line of a deck's ngspice output."""
    if text is None:
        raise ValueError("no ngspice output")
    found = LINE.findall(text)
    if len(found) != 1:
        raise ValueError(f"expected one 'Total elapsed time' line in the ngspice output, found {len(found)}")
    try:
        seconds = float(found[0])
    except ValueError:
        raise ValueError(f"unreadable elapsed time: {found[0]!r}") from None
    if not math.isfinite(seconds) or seconds <= 0:
        raise ValueError(f"elapsed time out of range: {found[0]!r}")
    return seconds


# FAILED MEASURES
# ngspice keeps going when a measure fails and reports it in one of three forms.
FAILED = (
    re.compile(r"^Error: measure\s+(\w+)", re.MULTILINE),
    re.compile(r"^\s*\.?meas\w*\s+\w+\s+(\w+)\b.*\bfailed!\s*$", re.MULTILINE | re.IGNORECASE),
    re.compile(r"^\s*(\w+)\s*=\s*failed\s*$", re.MULTILINE),
)


def failed_measures(text):
    """Names of the measures that a deck's ngspice output reports as failed, in order of first report."""
    if text is None:
        raise ValueError("no ngspice output")
    names = []
    for pattern in FAILED:
        for match in pattern.finditer(text):
            if match[1] not in names:
                names.append(match[1])
    return names
