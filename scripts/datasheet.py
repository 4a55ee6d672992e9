#!/usr/bin/env python3
"""Datasheet plots and results table from the last sign-off run"""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from freqgain import measure

START = "<!-- results start -->"
END = "<!-- results end -->"


def read_gains(log):
    gains = {}
    for line in log.read_text().splitlines():
        match = re.match(r"code (\d+) gain (\S+) dB", line)
        if match:
            gains[int(match[1])] = float(match[2])
    if len(gains) != 32:
        sys.exit(f"datasheet: {log} holds {len(gains)} of 32 codes")
    return [gains[code] for code in range(32)]


def plot_gain(spec, target):
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in ("tt", "ss", "ff"):
        log = spec / "ac" / corner / "run.log"
        if not log.exists():
            sys.exit(f"datasheet: no AC run at {corner} in {spec}")
        axes.plot(range(32), read_gains(log), marker=".", label=corner)
    axes.axhline(18, color="grey", linestyle=":")
    axes.axhline(0, color="grey", linestyle=":")
    axes.set_xlabel("gain code")
    axes.set_ylabel("gain at 1 MHz (dB)")
    axes.set_title("Gain against code, extracted core")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(target)
    print(f"datasheet: wrote {target}")


def plot_wake(spec, target):
    data = measure.read_wrdata(spec / "wake" / "tt" / "wake.txt")
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for name in ("vout31", "vout16", "vout0"):
        axes.plot(data["time"] * 1e6, data[name] * 1e3, linewidth=0.6, label=name.replace("vout", "code "))
    axes.axvline(14, color="grey", linestyle=":")
    axes.set_xlim(12, 18)
    axes.set_xlabel("time (us), power-down released at 14 us")
    axes.set_ylabel("differential output (mV)")
    axes.set_title("Wake-up at tt, extracted core")
    axes.legend(loc="lower left")
    figure.tight_layout()
    figure.savefig(target)
    print(f"datasheet: wrote {target}")


def results_table(spec):
    table = spec / "table.md"
    if not table.exists():
        sys.exit(f"datasheet: {table} is missing")
    return "\n".join([START, "", table.read_text().strip(), "", END])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/freqgain", help="folder of a signoff run")
    args = parser.parse_args()
    spec = Path(args.run) / "spec"
    if not spec.is_dir():
        sys.exit(f"datasheet: no sign-off run in {args.run}; run make signoff first")
    plot_gain(spec, Path("doc/plots/gain_vs_code.png"))
    plot_wake(spec, Path("doc/plots/wake_tt.png"))
    readme = Path("README.md")
    text = readme.read_text()
    if START not in text or END not in text:
        sys.exit("datasheet: README.md has no results markers")
    before, rest = text.split(START, 1)
    after = rest.split(END, 1)[1]
    readme.write_text(before + results_table(spec) + after)
    print("datasheet: updated the results table in README.md")


if __name__ == "__main__":
    main()
