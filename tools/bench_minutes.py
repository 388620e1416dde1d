"""python3 tools/bench_minutes.py RUN_FOLDER: minutes of each bench of a sign-off run.

RUN_FOLDER is a configuration's run folder (build/signoff/noon_vector). Each run folder under
spec/BENCH/ is timed from its creation to the last file written in it, so the figures are wall
minutes on the machine as loaded by the whole run. Prints a markdown table: bench, runs, longest
run and the sum over its runs.
"""

import subprocess
import sys
from pathlib import Path


def run_minutes(folder: Path) -> float:
    # creation time from stat(1): Python 3.11 does not read it on Linux
    out = subprocess.run(["stat", "-c", "%W", str(folder)], capture_output=True, text=True)
    start = float(out.stdout.strip() or 0)
    if out.returncode != 0 or not start:
        raise ValueError(f"{folder}: the file system gives no creation time")
    ends = [p.stat().st_mtime for p in folder.rglob("*") if p.is_file()]
    if not ends:
        raise ValueError(f"{folder}: no file written")
    return (max(ends) - start) / 60


def main(argv) -> int:
    if len(argv) != 2:
        print(__doc__.splitlines()[0], file=sys.stderr)
        return 2
    spec = Path(argv[1]) / "spec"
    if not spec.is_dir():
        print(f"bench_minutes: {spec} is not a folder", file=sys.stderr)
        return 1
    rows = []
    try:
        for bench in sorted(p for p in spec.iterdir() if p.is_dir()):
            times = [run_minutes(r) for r in sorted(bench.iterdir()) if r.is_dir()]
            if times:
                rows.append((bench.name, len(times), max(times), sum(times)))
    except (OSError, ValueError) as e:
        print(f"bench_minutes: {e}", file=sys.stderr)
        return 1
    print("| bench | runs | longest run (min) | sum of runs (min) |")
    print("|---|---|---|---|")
    for name, n, longest, total in rows:
        print(f"| {name} | {n} | {longest:.1f} | {total:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
