"""Record the measured values of one whole ring sizing run."""

import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from obelisk_gauge import characterise, ring_size  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="size the ring and keep every run's measured values")
    parser.add_argument("--start", default=str(ROOT / "design" / "ring_start.json"))
    parser.add_argument("--range", default="20f:200f")
    parser.add_argument("--out", default=str(ROOT / "tests" / "cases" / "ring_values.json"))
    parser.add_argument("--work", default="/tmp/record_ring_values/ring_monitor.json")
    parser.add_argument("--jobs", type=int, default=None)
    args = parser.parse_args()
    recorded = {}
    real = characterise.run_points

    # Keep the values as the runs return them
    def recording(decks, folder, jobs, stage, progress=print, explain=None, missing=None):
        values = real(decks, folder, jobs, stage, progress, explain, missing)
        recorded.update(values)
        return values

    characterise.run_points = recording
    result = ring_size.size_ring(args.range, args.work, start_path=args.start, jobs=args.jobs)
    Path(args.out).write_text(json.dumps({
        "source": f"Written by tests/record_ring_values.py: every measured value of obelisk-gauge size --block ring "
                  f"--range {args.range} from {Path(args.start).name}, keyed by run; NaN where a toggle stage "
                  f"printed no value.",
        "range": args.range,
        "runs": recorded,
        "chosen": {key: result[key] for key in ("stages", "divider_stages", "c_x", "devices", "rules")},
    }, indent=0) + "\n")
    print(f"wrote {args.out}: {len(recorded)} runs")


if __name__ == "__main__":
    main()
