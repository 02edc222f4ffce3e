#!/usr/bin/env python3
"""Plot the convert bench's codes against interval at each corner from a signoff run's folders."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from chime import read_figures  # noqa: E402
from convert import TESTS  # noqa: E402


def main(run_folder, output):
    fig, ax = plt.subplots(figsize=(5.0, 3.6), dpi=110)
    for corner, marker in (("tt", "o"), ("ss", "v"), ("ff", "^")):
        log = Path(run_folder) / corner / "command.log"
        if not log.exists():
            raise SystemExit(f"{log} is missing")
        values = read_figures(log.read_text())
        lsb = values["lsb_free_ps"]
        intervals = [n * lsb for n in TESTS]
        codes = [values[f"code_at_{n:g}".replace(".", "p")] for n in TESTS]
        ax.plot(intervals, codes, marker, label=f"{corner}, LSB {lsb:.1f} ps", alpha=0.8)
    ax.step([n * 15.3 for n in range(65)], list(range(64)) + [63], where="post", color="grey",
            linewidth=0.8, label="15.3 ps ideal")
    ax.set_xlabel("interval (ps)")
    ax.set_ylabel("code")
    ax.set_title("convert bench, schematic")
    ax.legend(fontsize=8)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_convert.py RUN_FOLDER OUTPUT.png")
    main(sys.argv[1], sys.argv[2])
