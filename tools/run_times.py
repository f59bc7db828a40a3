#!/usr/bin/env python3
import sys
from collections import defaultdict
from pathlib import Path

# RUN FOLDERS
# signoff writes LOG.cmd as a run starts and LOG until it ends: run.log for a deck, command.log for a
# command bench, and run.log under faults/ for a planted fault's rerun
root = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff")
runs = defaultdict(list)
patterns = [("*/spec/*/*/run.log", -3), ("*/spec/*/*/command.log", -3), ("*/faults/*/run.log", -2)]
for pattern, bench_part in patterns:
    for log in sorted(root.glob(pattern)):
        command = log.with_name(log.name + ".cmd")
        if command.exists():
            name = log.parts[bench_part] if bench_part == -3 else "fault " + log.parts[-2]
            runs[(log.parts[len(root.parts)], name)].append(log.stat().st_mtime - command.stat().st_mtime)

if not runs:
    sys.exit(f"no runs under {root}")

print(f"{'configuration':24} {'bench':36} {'runs':>5} {'total s':>9} {'longest s':>10}")
for (configuration, bench), seconds in sorted(runs.items()):
    print(f"{configuration:24} {bench:36} {len(seconds):5d} {sum(seconds):9.1f} {max(seconds):10.1f}")
print(f"{'total':61} {sum(len(seconds) for seconds in runs.values()):5d} "
      f"{sum(sum(seconds) for seconds in runs.values()):9.1f}")
