"""Writes the junction rule's asej, adej, psej and pdej onto every transistor line that lacks them.

    python scripts/junctions.py FILE [FILE ...]     annotate in place
    python scripts/junctions.py --check FILE ...    list the transistor lines that lack one; exit 1 if any

The rule and its derivation are in hopvine/junction.py and circuits/README.md. A line that already
carries the four parameters is left as it is, so a hand-set value (for example a device drawn with
a shared drain that the rule does not see) survives a second pass.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from hopvine.junction import annotate, check  # noqa: E402


def main(argv):
    checking = argv[:1] == ["--check"]
    paths = [Path(arg) for arg in (argv[1:] if checking else argv)]
    if not paths:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    bad = 0
    for path in paths:
        text = path.read_text()
        if checking:
            for number, line in check(text):
                print(f"{path}:{number}: no junction parameters: {line.strip()}")
                bad += 1
        else:
            new = annotate(text)
            if new != text:
                path.write_text(new)
                print(f"{path}: annotated")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
