"""Bench post-processing"""

import argparse
import os
from pathlib import Path
import sys

from freqgain import measure, tables


def load(name):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = folder / name
    print(f"reading {path}", flush=True)
    columns = measure.read_wrdata(path)
    print(f"{len(columns['time'])} points, columns {' '.join(columns)}", flush=True)
    return columns


def signals(columns):
    return [(name, values) for name, values in columns.items() if name != "time"]


def post_thd(arguments):
    columns = load("thd.txt")
    time = columns["time"]
    settle = arguments.settle
    if settle is None:
        settle = (time[0] + time[-1]) / 2

    # Report the worst output
    results = []
    for name, vout in signals(columns):
        thd_dbc, vout_ppd = measure.thd(time, vout, arguments.f0, settle)
        print(f"{name}: THD {thd_dbc:.2f} dBc at {vout_ppd:.4f} Vppd", flush=True)
        results.append((thd_dbc, vout_ppd))
    thd_dbc, vout_ppd = max(results)
    print(f"thd_dbc = {thd_dbc:.3f}")
    print(f"vout_ppd = {vout_ppd:.5f}")


def post_wake(arguments):
    columns = load("wake.txt")
    time = columns["time"]

    # Report the slowest output
    worst = 0.0
    for name, vout in signals(columns):
        ends, amplitudes = measure.cycle_amplitudes(time, vout, arguments.f0, arguments.release)
        settle = measure.settling_time(ends, amplitudes, arguments.release)
        print(f"{name}: {len(ends)} cycles, settled {settle * 1e6:.3f} us after release", flush=True)
        worst = max(worst, settle)
    print(f"t_wake_us = {worst * 1e6:.4f}")


def post_testmode(arguments):
    columns = load("testmode.txt")
    result = measure.testmode(columns, f0=arguments.f0, tclk_period=arguments.tclk)
    print(f"wake wait {result['wait_cycles']} cycles", flush=True)
    for step, amplitude in enumerate(result["amplitudes"]):
        print(f"step {step}: amplitude {amplitude * 1e3:.3f} mV", flush=True)
    print(f"failures = {result['failures']}")
    print(f"strobes = {result['strobes']}")


def post_decoder(arguments):
    columns = load("decoder.txt")
    taps, _ = tables.read_tap_table(arguments.table)
    figures = measure.decoder_steps(columns, taps)
    print(f"steps = {figures['steps']}")
    print(f"failures = {figures['failures']}")
    print(f"far_range_ns = {figures['far_range_ns']:.4f}")
    print(f"tap_intermediate_ns = {figures['tap_intermediate_ns']:.4f}")
    print(f"settle_ns = {figures['settle_ns']:.3f}")


def post_range_step(arguments):
    columns = load("range_step.txt")
    for name in ("vout", "vin", "vocm"):
        if name not in columns:
            raise measure.MeasurementError(f"range_step.txt has no column {name}")
    figures = measure.range_step(columns["time"], columns["vout"], columns["vin"], columns["vocm"],
                                 arguments.f0, arguments.step, arguments.final)
    print(f"settled gain {figures['gain_db']:.3f} dB", flush=True)
    print(f"peak_error_db = {figures['peak_error_db']:.3f}")
    print(f"settle_us = {figures['settle_us']:.4f}")
    print(f"cm_excursion_mv = {figures['cm_excursion_mv']:.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m freqgain.post")
    commands = parser.add_subparsers(dest="command", required=True)

    thd = commands.add_parser("thd", help="THD of the tone in thd.txt")
    thd.add_argument("--f0", type=float, default=2e6, help="tone frequency in Hz")
    thd.add_argument("--settle", type=float, help="start of analysis in s (default: mid-record)")
    thd.set_defaults(run=post_thd)

    wake = commands.add_parser("wake", help="settling of the tone in wake.txt")
    wake.add_argument("release", type=float, help="power-down release time in s")
    wake.add_argument("f0", type=float, help="tone frequency in Hz")
    wake.set_defaults(run=post_wake)

    testmode = commands.add_parser("testmode", help="test sequence in testmode.txt")
    testmode.add_argument("--f0", type=float, help="tone frequency in Hz (default: peak-to-peak)")
    testmode.add_argument("--tclk", type=float, default=measure.TCLK_PERIOD, help="TCLK period in s")
    testmode.set_defaults(run=post_testmode)

    decoder = commands.add_parser("decoder", help="code steps of the range decoder in decoder.txt")
    decoder.add_argument("--table", default=str(tables.TAP_TABLE), help="RTL of the code-to-tap table")
    decoder.set_defaults(run=post_decoder)

    range_step = commands.add_parser("range_step", help="gain after a code step in range_step.txt")
    range_step.add_argument("step", type=float, help="time of the code step in s")
    range_step.add_argument("final", type=float, help="start of the settled window in s")
    range_step.add_argument("--f0", type=float, default=1e6, help="tone frequency in Hz")
    range_step.set_defaults(run=post_range_step)

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except (measure.MeasurementError, tables.TableError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
