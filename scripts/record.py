"""Summary of signoff sim runs for the records folder."""

import argparse
import sys
from pathlib import Path

KEPT = ("row ", "Not a sign-off", "error", "failed", "no value")


def summary(path):
    """The figure and row lines of one signoff sim transcript."""
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"record: no transcript at {path}")
    lines = path.read_text(errors="replace").splitlines()
    rows = [line for line in lines if line.startswith("row ")]
    notes = [line for line in lines if line.startswith(KEPT[1:])]

    # A bench with no row of the specification ends on signoff's closing line alone.
    if not rows and not any(line.startswith("Not a sign-off") for line in lines):
        raise SystemExit(f"record: {path} holds neither a row line nor the closing line, so the run did not finish")
    benches = [line for line in lines if ": " in line and "=" in line and not line.startswith("row ")]
    return benches + rows + notes


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--title", required=True)
    parser.add_argument("transcripts", nargs="+")
    args = parser.parse_args()

    # collect every transcript before writing anything
    parts = []
    for transcript in args.transcripts:
        print(f"record: reading {transcript}", file=sys.stderr)
        parts.append(summary(transcript))

    print(f"# {args.title}")
    print("# Written by scripts/record.py from the signoff sim transcripts; do not edit by hand.")
    for transcript, lines in zip(args.transcripts, parts):
        print()
        print(f"## {Path(transcript).name}")
        print(*lines, sep="\n")


if __name__ == "__main__":
    main()
