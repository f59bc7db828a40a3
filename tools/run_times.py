#!/usr/bin/env python3
import sys
from collections import defaultdict
from pathlib import Path

# RUN FOLDERS
# signoff writes run.log.cmd as a run starts and run.log until ngspice ends
root = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff")
runs = defaultdict(list)
for log in sorted(root.glob("*/spec/*/*/run.log")):
    command = log.with_name("run.log.cmd")
    if command.exists():
        runs[(log.parts[-5], log.parts[-3])].append(log.stat().st_mtime - command.stat().st_mtime)

if not runs:
    sys.exit(f"no ngspice runs under {root}")

print(f"{'configuration':24} {'bench':10} {'runs':>5} {'total s':>9} {'longest s':>10}")
for (configuration, bench), seconds in sorted(runs.items()):
    print(f"{configuration:24} {bench:10} {len(seconds):5d} {sum(seconds):9.1f} {max(seconds):10.1f}")
