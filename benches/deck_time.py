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
        text = log.read_text()
        seconds = elapsed.elapsed_seconds(text)
        failed = elapsed.failed_measures(text)
    except (OSError, ValueError) as error:
        sys.exit(f"deck_time: {log}: {error}")

    # A failed measure keeps no value, or an old one, so the run counts for nothing.
    if failed:
        sys.exit(f"deck_time: {log}: failed measures {' '.join(failed)}")
    print(f"elapsed_s = {seconds:.1f}")


if __name__ == "__main__":
    main()
