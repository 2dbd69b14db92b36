#!/usr/bin/env python3
"""Power-up waveform plot"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
from power_up import SAVED  # noqa: E402


def main(folder, output):
    # read the whole-circuit run of the bench
    found = Path(folder) / "power_up.dat"
    print(f"plot_power_up: reading {found}")
    table = measure.read_table(found, SAVED)
    microseconds = [time * 1e6 for time in table["time"]]

    # draw VINT, VREF and READY
    figure, axis = plt.subplots(figsize=(7, 3.6), dpi=100)
    axis.plot(microseconds, table["v(vint)"], label="VINT")
    axis.plot(microseconds, table["v(xdut.vref)"], label="VREF")
    axis.plot(microseconds, table["v(ready)"], label="READY", linestyle="--")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.set_title(f"Power-up, schematic with the core extracted, tt, 1 mA ({found.parent.name})")
    axis.grid(True, alpha=0.3)
    axis.legend(loc="lower right")
    figure.tight_layout()
    figure.savefig(output)
    print(f"plot_power_up: wrote {output}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_power_up.py RUN_FOLDER OUTPUT.png")
    main(sys.argv[1], sys.argv[2])
