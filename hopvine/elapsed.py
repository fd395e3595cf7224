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
