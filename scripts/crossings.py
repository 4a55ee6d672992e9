#!/usr/bin/env python3
"""Crossed cases of the specification"""

import os
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

OUT = Path("build/crossings")
DOC = Path("doc/crossings.md")
JOBS = max(1, (os.cpu_count() or 2) // 2)

CASES = [
    {"name": "ss_hot", "process": "ss", "vdd": 1.71, "temp": 85, "res": "high", "cap": "high",
     "about": "ss transistors at 1.71 V and 85 C, resistors and capacitors high"},
    {"name": "ff_low_hot", "process": "ff", "vdd": 1.71, "temp": 85, "res": "low", "cap": "low",
     "about": "ff transistors at 1.71 V and 85 C, resistors and capacitors low"},
    {"name": "ff_cold", "process": "ff", "vdd": 1.89, "temp": 0, "res": "low", "cap": "low",
     "about": "ff transistors at 1.89 V and 0 C, resistors and capacitors low"},
    {"name": "tt_rc_high", "process": "tt", "vdd": 1.8, "temp": 27, "res": "high", "cap": "high",
     "about": "tt transistors at 1.8 V and 27 C, resistors and capacitors high"},
    {"name": "tt_rc_low", "process": "tt", "vdd": 1.8, "temp": 27, "res": "low", "cap": "low",
     "about": "tt transistors at 1.8 V and 27 C, resistors and capacitors low"},
]

# Shortest bench of each block, longest first
# block, configuration, bench, schematic only
BENCHES = [
    ("whole channel", "signoff/freqgain.toml", "range", False),
    ("whole channel", "signoff/freqgain.toml", "ac", False),
    ("whole channel", "signoff/freqgain.toml", "ac_edges", False),
    ("fg_dac", "signoff/freqgain.toml", "dac_block", False),
    ("fg_testmux", "signoff/freqgain.toml", "testmux_block", False),
    ("fg_vcbuf", "signoff/freqgain.toml", "vcbuf_stb", False),
    ("fg_cmfb", "signoff/freqgain.toml", "cmfb_stb", False),
    ("fg_bias", "signoff/freqgain.toml", "startup", False),
    ("fg_testmux", "signoff/freqgain.toml", "tmux_stb", False),
    ("fg_core", "signoff/fg_core.toml", "core", False),
]


def load(path):
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    included = config.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        inner = load(name)
        for key in ("corner", "spec"):
            config[key] = config.get(key, []) + inner.get(key, [])
    return config


def corner_table(case):
    return "\n".join([
        "",
        "[[corner]]",
        f'name = "{case["name"]}"',
        f'process = "{case["process"]}"',
        f"vdd = {case['vdd']}",
        f"temp = {case['temp']}",
        f'res = "{case["res"]}"',
        f'cap = "{case["cap"]}"',
        "",
    ])


def write_config(source):
    config = load(source)
    taken = {corner["name"] for corner in config.get("corner", [])}
    clash = taken & {case["name"] for case in CASES}
    if clash:
        raise RuntimeError(f"{source} already has corners {', '.join(sorted(clash))}")
    target = OUT / Path(source).name
    text = Path(source).read_text().rstrip("\n") + "\n\n# Crossed cases, run by make crossings\n"
    target.write_text(text + "".join(corner_table(case) for case in CASES))
    return target


def prepare():
    configs = {}
    for source in sorted({entry[1] for entry in BENCHES}):
        if not Path(source).exists():
            configs[source] = {"error": f"{source} does not exist"}
            continue
        try:
            target = write_config(source)
        except (OSError, tomllib.TOMLDecodeError, RuntimeError) as error:
            configs[source] = {"error": f"{source} can't be copied: {error}"}
            continue
        check = subprocess.run(["signoff", "validate", str(target)], capture_output=True, text=True)
        message = (check.stdout + check.stderr).strip()
        print(f"crossings: signoff validate {target}: {message.splitlines()[-1] if message else 'no output'}")
        if check.returncode != 0:
            configs[source] = {"error": f"signoff validate {target} failed: {message}"}
            continue
        configs[source] = {"path": target}
    return configs


def run(job, configs):
    case, (block, source, bench, schematic) = job
    result = {"case": case["name"], "block": block, "bench": bench, "table": "", "extracted": []}
    config = configs[source]
    if "error" in config:
        result.update(returncode=None, message=config["error"], seconds=0, failed=True)
        print(f"crossings: {case['name']} {bench}: not run, {config['error']}")
        return result

    folder = OUT / case["name"] / bench
    command = ["signoff", "sim", str(config["path"]), bench, "--corner", case["name"], "-j", "1", "--out", str(folder)]
    if schematic:
        command.append("--schematic")
    print(f"crossings: {case['name']} {bench}: {' '.join(command)}", flush=True)
    start = time.monotonic()
    process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    # Leave the time limit to signoff, which ends a run that takes longer than its bench allows
    output, _ = process.communicate()
    returncode = process.returncode
    seconds = time.monotonic() - start
    (OUT / case["name"] / f"{bench}.log").write_text(output)

    # Keep signoff's own line on the bench, or its last line
    lines = [line for line in output.splitlines() if line.strip()]
    own = [line for line in lines if line.startswith(f"{bench} {case['name']}:")]
    message = own[0] if own else (lines[-1] if lines else "no output")
    result.update(returncode=returncode, message=message, seconds=seconds)

    # Keep the table of the rows that signoff judged
    table = folder / "spec" / "table.md"
    if table.exists():
        result["table"] = table.read_text().strip()

    # Note the blocks that signoff took from a layout
    # The status column says "schematic" as soon as one block is a schematic, so read the netlists folder instead.
    result["extracted"] = sorted(path.stem for path in (folder / "netlists").glob("*.spice")
                                 if not path.name.endswith(".schematic.spice"))

    result["failed"] = returncode != 0 and "missed" not in result["table"]
    print(f"crossings: {case['name']} {bench}: signoff exit {returncode} in {seconds:.0f} s", flush=True)
    return result


def describe_circuit():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--", "spice", "benches", "signoff"],
                             capture_output=True, text=True).stdout.splitlines()
    files = sorted(line[3:] for line in changed)
    if not files:
        return f"commit {commit}"
    return f"commit {commit} with uncommitted changes to {', '.join(files)}"


def cell(text):
    return text.replace("|", "\\|")


def write_doc(results, circuit, minutes):
    if not any(result["extracted"] for result in results):
        source = "Every figure comes from the schematics, because no layout is extracted yet."
    else:
        source = ("Each case names the blocks that were simulated from their extracted layout, in the layout that build/gds held at the time. "
                  "Every other block was simulated from its schematic.")
    lines = [
        "# Crossed cases",
        "",
        "The three corners of the specification move the passives with the transistors, slow with cold and fast with hot. "
        "The specification also asks for each block's shortest testbench to be run once, outside CI, at the crossings that its ranges allow. "
        "This file is generated by `make crossings` (scripts/crossings.py), which adds the five crossed corners below to a copy of each sign-off configuration "
        "and runs each bench with `signoff sim` at each of them, so that signoff judges the rows of the specification there. "
        f"{JOBS} benches run at a time, on one core each. Run it again when a circuit changes.",
        "",
        f"The circuit run is {circuit}. {source} The whole run took {minutes:.0f} minutes.",
        "",
        "| Case | Transistors | VDD (V) | Temperature (C) | Resistors and capacitors |",
        "|---|---|---|---|---|",
    ]
    for case in CASES:
        lines.append(f"| {case['name']} | {case['process']} | {case['vdd']} | {case['temp']} | {case['res']} |")
    lines += [
        "",
        "| Block | Bench | Configuration |",
        "|---|---|---|",
    ]
    for block, source, bench, schematic in BENCHES:
        lines.append(f"| {block} | {bench} | {source}{' (schematic)' if schematic else ''} |")
    lines += [
        "",
        "A bench that crashed, timed out or printed no figure is listed as failed, with signoff's own message. "
        "A bench that ran but has no row in the specification is listed as run, and you can read its figures in build/crossings/CASE/BENCH.log.",
    ]

    for case in CASES:
        own = [result for result in results if result["case"] == case["name"]]
        lines += ["", f"## {case['name']}", "", f"This case runs {case['about']}.", ""]
        failed = [result for result in own if result["failed"]]
        drawn = {}
        for result in own:
            if result["extracted"]:
                drawn.setdefault(", ".join(result["extracted"]), []).append(result["bench"])
        for cells, benches in drawn.items():
            lines += [f"These blocks were simulated from their extracted layout in {', '.join(benches)}: {cells}.", ""]
        for result in own:
            if result["table"].count("\n") >= 2:
                lines += [f"Rows read by {result['bench']}:", "", result["table"], ""]
        ran = [result["bench"] for result in own if not result["failed"] and result["table"].count("\n") < 2]
        if ran:
            lines += [f"These benches ran with no row to judge: {', '.join(ran)}.", ""]
        if failed:
            lines += ["These benches failed to run:", ""]
            for result in failed:
                lines.append(f"- {result['bench']} ({result['block']}): {cell(result['message'])}")
        else:
            lines.append("No bench failed to run.")

    DOC.write_text("\n".join(lines) + "\n")
    print(f"crossings: wrote {DOC}")


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    configs = prepare()
    jobs = [(case, entry) for entry in BENCHES for case in CASES]
    for case in CASES:
        (OUT / case["name"]).mkdir(exist_ok=True)

    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        results = list(pool.map(lambda job: run(job, configs), jobs))

    write_doc(results, describe_circuit(), (time.monotonic() - start) / 60)
    failed = [result for result in results if result["failed"]]
    missed = [result for result in results if result["returncode"] != 0 and not result["failed"]]
    print(f"crossings: {len(results)} runs, {len(failed)} failed to run, {len(missed)} with a row missed")
    if failed or missed:
        sys.exit(1)


if __name__ == "__main__":
    main()
