#!/usr/bin/env python3
"""Logic netlists on sky130_fd_sc_hd"""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

LIBRARY = "sky130_fd_sc_hd"
TIE_CELL = f"{LIBRARY}__conb_1"
POWER = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}

# Keep out low-power and probe cells. Some have a second supply pin, and none belongs in plain logic.
DONT_USE = [f"{LIBRARY}__lpflow_*", f"{LIBRARY}__probe*"]


def fail(message):
    print(f"sequencer_netlist: {message}", file=sys.stderr)
    sys.exit(1)


def kit_paths():
    root = os.environ.get("PDK_ROOT")
    if not root:
        fail("PDK_ROOT is not set")
    base = Path(root) / "sky130A" / "libs.ref" / LIBRARY
    liberty = base / "lib" / f"{LIBRARY}__tt_025C_1v80.lib"
    spice = base / "spice" / f"{LIBRARY}.spice"
    for path in (liberty, spice):
        if not path.is_file():
            fail(f"missing kit file {path}")
    return liberty, spice


def kit_ports(spice):
    # Join continuation lines, then read each .subckt's port order
    text = re.sub(r"\n\+", " ", spice.read_text(errors="replace"))
    ports = {}
    for line in text.split("\n"):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            ports[words[1]] = [word for word in words[2:] if "=" not in word]
    return ports


def synthesise(rtl, top, liberty, json_path, verilog_path):
    dont_use = " ".join(f"-dont_use {pattern}" for pattern in DONT_USE)
    commands = [
        f"read_liberty -lib {liberty}",
        f"read_slang {' '.join(str(path) for path in rtl)}",
        f"synth -top {top} -flatten",
        f"dfflibmap {dont_use} -liberty {liberty}",
        f"abc {dont_use} -liberty {liberty}",
        "opt_clean -purge",
        f"hilomap -singleton -hicell {TIE_CELL} HI -locell {TIE_CELL} LO",
        f"insbuf -buf {LIBRARY}__buf_1 A X",
        "opt_clean -purge",
        "select -assert-none t:$*",
        "check -assert",
        "stat",
        f"write_json {json_path}",
    ]
    if verilog_path:
        commands.append(f"write_verilog -noattr {verilog_path}")

    # Run abc under a short TMPDIR, because it hangs where the path is long
    if not shutil.which("yosys"):
        fail("yosys is not on PATH")
    env = dict(os.environ, TMPDIR="/tmp")
    print(f"sequencer_netlist: synthesising {top} onto {LIBRARY}", flush=True)
    result = subprocess.run(["yosys", "-q", "-p", "; ".join(commands)], env=env, capture_output=True, text=True)
    if result.returncode != 0:
        fail(f"yosys failed:\n{result.stdout}{result.stderr}")
    version = subprocess.run(["yosys", "-V"], capture_output=True, text=True, check=True).stdout.strip()
    return json.loads(json_path.read_text()), version


def natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def net_names(module):
    # Name port bits as GAIN4 and register bits as tick_3
    names = {}
    for port, entry in module["ports"].items():
        bits = entry["bits"]
        for index, bit in enumerate(bits):
            if not isinstance(bit, int):
                fail(f"port {port} is tied to the constant {bit}")
            if bit in names:
                fail(f"ports {names[bit]} and {port} share one net")
            names[bit] = port + (str(index) if len(bits) > 1 else "")
    for name in sorted(module["netnames"], key=natural):
        entry = module["netnames"][name]
        if entry.get("hide_name"):
            continue
        bits = entry["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, int) and bit not in names:
                names[bit] = re.sub(r"\W", "_", name) + (f"_{index}" if len(bits) > 1 else "")
    return names


def spice_netlist(module, ports, version, rtl, subckt):
    # Check that no two nets share a name, since SPICE ignores case
    names = net_names(module)
    taken = {name.lower() for name in names.values()}
    if len(taken) != len(set(names.values())) or {"vdd", "vss"} & taken:
        fail("two nets would share one SPICE name")

    def net(bit):
        if not isinstance(bit, int):
            fail(f"a cell input is tied to the constant {bit}")
        if bit not in names:
            names[bit] = f"n{bit}"
        return names[bit]

    # List the ports, each bus MSB first
    port_nets = []
    for port, entry in module["ports"].items():
        bits = entry["bits"]
        port_nets += [names[bit] for bit in (reversed(bits) if len(bits) > 1 else bits)]

    # Instantiate each cell in the kit's port order
    cards = []
    for number, name in enumerate(sorted(module["cells"], key=natural), 1):
        cell = module["cells"][name]
        kind = cell["type"]
        if not kind.startswith(f"{LIBRARY}__") or kind not in ports:
            fail(f"cell {name} of type {kind} has no .subckt in the kit's netlist")
        nodes = []
        for pin in ports[kind]:
            if pin in POWER:
                nodes.append(POWER[pin])
            elif bits := cell["connections"].get(pin):
                nodes.append(net(bits[0]))
            elif cell.get("port_directions", {}).get(pin) == "output" or kind == TIE_CELL:
                nodes.append(f"nc{number}_{pin}")
            else:
                fail(f"cell {name} ({kind}) leaves its input {pin} open")
        extra = set(cell["connections"]) - set(ports[kind])
        if extra:
            fail(f"cell {name} ({kind}) has pins {sorted(extra)} that the kit's .subckt lacks")
        cards.append(f"X{number} {' '.join(nodes)} {kind}")

    lines = [
        f"* {subckt}: generated by scripts/sequencer_netlist.py from {rtl}, do not edit",
        f"* {version}, {LIBRARY} mapped with its tt Liberty, {len(cards)} cells",
        f".subckt {subckt} {' '.join(port_nets)} VDD VSS",
        *cards,
        ".ends",
    ]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--top", default="fg_sequencer", help="module in rtl/TOP.sv")
    parser.add_argument("--spice", type=Path, help="SPICE netlist to write")
    parser.add_argument("--verilog", type=Path, help="gate-level Verilog to write")
    parser.add_argument("--uses", action="append", default=[], help="module in rtl/USES.sv that TOP instances")
    args = parser.parse_args()
    if not args.spice and not args.verilog:
        parser.error("give --spice, --verilog or both")

    rtl = [Path("rtl") / f"{name}.sv" for name in [args.top] + args.uses]
    for path in rtl:
        if not path.is_file():
            fail(f"missing {path}")
    sources = " and ".join(str(path) for path in rtl)
    liberty, spice = kit_paths()
    ports = kit_ports(spice)

    # Synthesise
    with tempfile.TemporaryDirectory(dir="/tmp") as folder:
        json_path = Path(folder) / "netlist.json"
        raw_verilog = Path(folder) / "netlist.v" if args.verilog else None
        design, version = synthesise(rtl, args.top, liberty, json_path, raw_verilog)
        module = design["modules"].get(args.top)
        if module is None:
            fail(f"yosys wrote no module {args.top}")
        text = spice_netlist(module, ports, version, sources, f"{args.top}_hd")
        if raw_verilog:
            verilog = raw_verilog.read_text()

    # Write the netlists
    if args.spice:
        args.spice.parent.mkdir(parents=True, exist_ok=True)
        args.spice.write_text(text)
        print(f"sequencer_netlist: wrote {args.spice}", flush=True)
    if args.verilog:
        # The cell models and the testbench carry a timescale, so the netlist needs one too
        header = f"// {args.top} on {LIBRARY}: generated by scripts/sequencer_netlist.py from {sources}, do not edit\n"
        args.verilog.parent.mkdir(parents=True, exist_ok=True)
        args.verilog.write_text(header + "`timescale 1ns / 1ps\n" + verilog)
        print(f"sequencer_netlist: wrote {args.verilog}", flush=True)


if __name__ == "__main__":
    main()
