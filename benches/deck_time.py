import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hopvine import elapsed  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("deck_time: SIGNOFF_DIR is not set")
    log = Path(folder) / "run.log"
    try:
        seconds = elapsed.elapsed_seconds(log.read_text())
    except (OSError, ValueError) as error:
        sys.exit(f"deck_time: {log}: {error}")
    print(f"elapsed_s = {seconds:.1f}")


if __name__ == "__main__":
    main()
