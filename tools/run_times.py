"""Core-minutes and longest run of each bench in a finished sign-off, from its run folders.

Every run is one ngspice thread, so its elapsed time is its core time. A run starts when signoff
writes its command line (*.cmd) and ends with the last file that it wrote.

    python3 tools/run_times.py build/signoff/wenkeep build/signoff/wenkeep-array
"""

import sys
from collections import defaultdict
from pathlib import Path


def runs(top):
    """(bench, run folder, start, end) of every run under a sign-off's spec folder."""
    found = []
    for folder in sorted({command.parent for command in Path(top).glob("**/*.log.cmd")}):
        files = [path for path in folder.rglob("*") if path.is_file()]
        start = min(command.stat().st_mtime for command in folder.glob("*.log.cmd"))
        end = max(path.stat().st_mtime for path in files)
        bench = folder.relative_to(top).parts[1] if folder.relative_to(top).parts[0] == "spec" else folder.name
        found.append((bench, folder, start, end))
    return found


def main(tops):
    totals = defaultdict(float)
    longest = defaultdict(float)
    count = defaultdict(int)
    first, last = None, None
    for top in tops:
        for bench, _, start, end in runs(top):
            minutes = (end - start) / 60
            totals[bench] += minutes
            longest[bench] = max(longest[bench], minutes)
            count[bench] += 1
            first = start if first is None else min(first, start)
            last = end if last is None else max(last, end)
    if not totals:
        raise SystemExit("no run folders found")
    print("| Bench | Runs | Core-minutes | Longest run (minutes) |")
    print("|---|---|---|---|")
    for bench in sorted(totals, key=totals.get, reverse=True):
        print(f"| {bench} | {count[bench]} | {totals[bench]:.1f} | {longest[bench]:.1f} |")
    print(f"| sum | {sum(count.values())} | {sum(totals.values()):.1f} | |")
    print(f"first run start to last run end: {(last - first) / 60:.1f} minutes")


if __name__ == "__main__":
    main(sys.argv[1:] or ["build/signoff/wenkeep"])
