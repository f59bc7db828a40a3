#!/usr/bin/env python3
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure import waveform  # noqa: E402

# LAST CALIBRATED IMPULSE
source, target = sys.argv[1], sys.argv[2]
vdd = float(sys.argv[3]) if len(sys.argv) > 3 else 1.8
table = waveform.read_table(source, ["trig", "out", "done"])
time, out = table["time"], table["out"]
edges = waveform.trigger_edges(time, table["trig"], vdd)
done = waveform.logic_rise(time, table["done"], vdd, "done")
impulse = waveform.last_full_impulse(time, out, edges, done)

start, stop = impulse.edge - 0.5e-9, impulse.edge + 2.5e-9
inside = (time >= start) & (time <= stop)
figure, axis = plt.subplots(figsize=(5, 3), dpi=100)
axis.plot((time[inside] - impulse.edge) * 1e9, out[inside] * 1e3, color="tab:blue")
axis.axhline(0, color="grey", linewidth=0.5)
axis.set_xlabel("time after trigger edge (ns)")
axis.set_ylabel("OUT into 50 ohm (mV)")
axis.set_title(f"calibrated impulse at tt: {impulse.peak * 1e3:.1f} mV, {impulse.width * 1e12:.0f} ps wide", fontsize=9)
axis.grid(alpha=0.3)
figure.tight_layout()
figure.savefig(target)
print(f"peak_mv = {impulse.peak * 1e3:.2f}")
print(f"wrote {target}")
