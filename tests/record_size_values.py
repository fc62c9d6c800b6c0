"""Record the measured values of one whole sizing run."""

import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from obelisk_gauge import characterise, size  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="size a start file and keep every stage's measured values")
    parser.add_argument("--start", default=str(ROOT / "tests" / "cases" / "start_one.json"))
    parser.add_argument("--range", default="10f:200f")
    parser.add_argument("--out", default=str(ROOT / "tests" / "cases" / "size_values_guided.json"))
    parser.add_argument("--work", default="/tmp/record_size_values/cbcm_pair.json")
    args = parser.parse_args()
    recorded = {}
    real = characterise.run_points

    # Keep each stage's values as the runs return them
    def recording(decks, folder, jobs, stage, progress=print, explain=None, missing=None):
        values = real(decks, folder, jobs, stage, progress, explain, missing)
        recorded[stage] = values
        return values

    characterise.run_points = recording
    result = size.size(args.range, args.work, start_path=args.start)
    Path(args.out).write_text(json.dumps({
        "source": f"Written by tests/record_size_values.py: every stage's measured values of obelisk-gauge size "
                  f"--range {args.range} from {Path(args.start).name}, keyed by stage and point.",
        "range": args.range,
        "stages": recorded,
        "chosen": {"timing": result["timing"], "rules": result["rules"]},
    }, indent=0) + "\n")
    print(f"wrote {args.out}: stages {sorted(recorded)}")


if __name__ == "__main__":
    main()
