#!/usr/bin/env python3
"""Plot the load step with and without the SRE from one signoff sim run, into doc/loadstep.png.

Run after: signoff sim signoff/pumreg.toml loadstep loadstep_nosre --corner CORNER
"""

import subprocess
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

RUN = Path("build/signoff/pumreg.sim.loadstep+loadstep_nosre/spec")


def waveforms(bench, corner):
    path = RUN / bench / corner / "waveforms.txt"
    if not path.is_file():
        raise SystemExit(f"plot_loadstep: {path} is missing; run signoff sim loadstep loadstep_nosre --corner {corner} first")
    data = np.loadtxt(path)
    return data[:, 0], data[:, 1], data[:, 3]


def main(corner="tt_2v8_27C", target=Path("doc/loadstep.png")):
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip() or "no commit"
    runs = {label: waveforms(bench, corner) for bench, label in (("loadstep", "with SRE"), ("loadstep_nosre", "without SRE"))}
    figure, axes = plt.subplots(2, 2, figsize=(8, 5), sharey="row", dpi=90)
    for column, (start, stop, title) in enumerate(((9.8e-6, 11.5e-6, "0.05 to 5 mA"), (29.8e-6, 31.5e-6, "5 to 0.05 mA"))):
        for label, (time, vout, gate) in runs.items():
            keep = (time >= start) & (time <= stop)
            axes[0, column].plot((time[keep] - start) * 1e6, vout[keep], label=label)
            axes[1, column].plot((time[keep] - start) * 1e6, gate[keep], label=label)
        axes[0, column].set_title(title)
        axes[1, column].set_xlabel(f"time from {start * 1e6:g} us (us)")
    axes[0, 0].set_ylabel("vout (V)")
    axes[1, 0].set_ylabel("gate (V)")
    axes[0, 0].legend(fontsize=8)
    figure.suptitle(f"pumreg load step, EA and driver extracted, {corner}; signoff sim loadstep loadstep_nosre at {commit}", fontsize=9)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main(*sys.argv[1:2])
