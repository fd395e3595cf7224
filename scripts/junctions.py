import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from hopvine.junction import annotate, check  # noqa: E402

USAGE = "usage: junctions.py [--check] FILE ...  (writes the junction rule onto lines that lack it)"


def main(argv):
    checking = argv[:1] == ["--check"]
    paths = [Path(arg) for arg in (argv[1:] if checking else argv)]
    if not paths:
        print(USAGE, file=sys.stderr)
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
