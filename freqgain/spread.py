"""Gain spread over mismatch, from each device's sensitivity"""

from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
import math
import os
from pathlib import Path
import re
import sys

from freqgain.blocks import SPICEINIT, bench_main, run_deck
from freqgain.model import ModelError

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["fg_core", "fg_cmfb", "fg_dac", "fg_vcbuf", "fg_bias"]
CODES = [31, 0]
CM_CODE = 0
PARTS = 3
RESULTS = "spread.csv"
FETS = ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8",
        "sky130_fd_pr__pfet_01v8_lvt"]
RESISTOR = "sky130_fd_pr__res_high_po"


@dataclass
class Device:
    cell: str
    name: str
    model: str
    path: str
    parameter: str
    sigma: float


def mismatch_constants(pdk_root):
    """Threshold and sheet-resistance mismatch of the kit, per square root of um2"""
    path = Path(pdk_root) / "sky130A/libs.tech/combined/continuous/models_global.spice"
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    text = path.read_text()
    names = {model: f"sw_mm_vth0_{model}" for model in FETS} | {RESISTOR: f"sw_mm_{RESISTOR}"}
    constants = {}
    for model, name in names.items():
        found = re.findall(rf"\b{name}\s*=\s*([-+0-9.eE]+)", text)
        if len(found) != 1:
            raise ModelError(f"{path}: {len(found)} values of {name}, expected one")
        constants[model] = float(found[0])
    return constants


def instances(top):
    """Instance name of each cell in the channel's top subcircuit"""
    names = {}
    for line in Path(top).read_text().splitlines():
        fields = line.split()
        if fields and fields[0].upper().startswith("X") and fields[-1] in CELLS:
            names[fields[-1]] = fields[0].lower()
    if missing := set(CELLS) - set(names):
        raise ModelError(f"{top}: no instance of {', '.join(sorted(missing))}")
    return names


def devices(constants, spice=ROOT / "spice", top=ROOT / "spice/fg_analog.spice"):
    """Every transistor and resistor of the cells, with its mismatch sigma"""
    found = []
    for cell, instance in instances(top).items():
        text = (Path(spice) / f"{cell}.spice").read_text()
        start = text.find(f".subckt {cell} ")
        if start < 0:
            raise ModelError(f"{cell}.spice: no subcircuit {cell}")
        for line in text[start:].splitlines()[1:]:
            fields = line.split("$")[0].split()
            if fields and fields[0].lower() == ".ends":
                break
            model = next((field for field in fields if field in constants), None)
            if not fields or model is None:
                continue
            sizes = dict(field.split("=", 1) for field in fields if "=" in field)
            area = float(sizes["w"]) * float(sizes["l"])
            prefix = f"x1.xb.x1.{instance}.{fields[0].lower()}"
            if model == RESISTOR:
                found.append(Device(cell, fields[0], model, f"r.{prefix}.rbody", "resistance",
                                    constants[model] / math.sqrt(area)))
            else:
                found.append(Device(cell, fields[0], model, f"m.{prefix}.m{model}", "delvto",
                                    constants[model] / math.sqrt(area)))
    return found


def set_codes(code):
    lines = []
    for bit in range(5):
        level = "$&const.vp" if code >> bit & 1 else "0"
        lines.append(f"alter vc{bit} dc = {level}")
    return lines


def measure_codes():
    lines = []
    for code in CODES:
        lines += set_codes(code)
        lines += ["op", "ac lin 1 1e6 1e6", f"let const.g{code} = db(mag(v(outp) - v(outn)))"]
        if code == CM_CODE:
            lines += measure_common_mode()

        # Drop the analyses' plots, because ngspice keeps every one and a deck of 70 devices
        # reached its 8 GB data limit
        lines.append("destroy all")
    return lines


def measure_common_mode():
    """Input common mode to the differential output, as real and imaginary parts"""
    return ["alter vinp acmag = 1", "alter vinn acmag = 1", "ac lin 1 1e6 1e6",
            "let const.cmre = real((v(outp) - v(outn)) / v(inp_s))",
            "let const.cmim = imag((v(outp) - v(outn)) / v(inp_s))",
            "alter vinp acmag = 0.5", "alter vinn acmag = -0.5"]


def shifted(device):
    """The parameter moved by one sigma: threshold by sigma volts, resistance by sigma of itself"""
    if device.parameter == "delvto":
        return f"const.nominal + {device.sigma:.6g}"
    return f"const.nominal * (1 + {device.sigma:.6g})"


def write_deck(environment, found, name="spread"):
    gains = " ".join(f"$&const.g{code}" for code in CODES) + " $&const.cmre $&const.cmim"
    lines = [
        "* freqgain gain sensitivity to one sigma of each device's mismatch",
        f".include {environment.header}",
        f".include {environment.netlist}",
        f".include {ROOT}/build/fg_analog_held.spice",
        f".include {ROOT}/benches/common/channel.spice",
        f".include {ROOT}/benches/common/pins.spice",
        ".param code=31",
        "",
        "Vdd vdd 0 {vdd}",
        "Vinp inp_s 0 dc 0 ac 0.5",
        "Vinn inn_s 0 dc 0 ac -0.5",
        "Vpd pdin 0 0",
        "X1 vdd inp_s inn_s outp outn vcmi atb pdin codein0 codein1 codein2 codein3 codein4 "
        "enin0 enin1 enin2 enin3 fg_channel",
        ".option noopiter",
        "",
        ".control",
        "save outp outn inp_s",
        "setplot const",
        "let vp = @vdd[dc]",
        "let nominal = 0",
        "let moved = 0",
        "let cmre = 0",
        "let cmim = 0",
    ]
    lines += [f"let g{code} = 0" for code in CODES]

    # Measure the nominal gains
    lines += measure_codes()
    lines.append(f'echo "sens nominal none 0 {gains}"')

    # Move each device by one sigma, measure, and put it back
    for device in found:
        target = f"@{device.path}[{device.parameter}]"
        lines += [f"let const.nominal = {target}", f"let const.moved = {shifted(device)}",
                  f"alter {target} = $&const.moved"]
        lines += measure_codes()
        lines += [f'echo "sens {device.cell} {device.name} {device.sigma:.6g} {gains}"',
                  f"alter {target} = $&const.nominal"]
    lines += [".endc", ""]
    path = environment.folder / f"{name}.sp"
    path.write_text("\n".join(lines))
    return path


def read_shifts(text):
    """Change of each device's gains and common-mode transfer against the nominal run

    Each change lists the gains at CODES in dB, then the real and imaginary parts of the common-mode
    transfer at CM_CODE.
    """
    rows = re.findall(r"^sens (\S+) (\S+) (\S+)((?: \S+){%d})\s*$" % (len(CODES) + 2), text,
                      flags=re.MULTILINE)
    if not rows or rows[0][:2] != ("nominal", "none"):
        raise ModelError("no nominal gains in the sensitivity run")
    values = [[float(value) for value in row[3].split()] for row in rows]
    nominal = values[0]
    return [(row[0], row[1], float(row[2]), [value - base for value, base in zip(gains, nominal)])
            for row, gains in zip(rows[1:], values[1:])]


def spread(shifts, index):
    return math.sqrt(sum(change[index] ** 2 for _, _, _, change in shifts))


def common_mode(change):
    """Magnitude of one device's common-mode transfer, from the change's last two values"""
    return math.hypot(*change[-2:])


def common_mode_db(shifts):
    """Expected common-mode transfer in dB, the devices' transfers added in quadrature"""
    total = math.sqrt(sum(common_mode(change) ** 2 for _, _, _, change in shifts))
    return 20 * math.log10(total) if total > 0 else -math.inf


def run_bench(environment):
    environment.folder.mkdir(parents=True, exist_ok=True)
    (environment.folder / ".spiceinit").write_text(SPICEINIT)
    found = devices(mismatch_constants(os.environ.get("PDK_ROOT", "")))

    # Check that the netlist still names the devices
    netlist = Path(environment.netlist).read_text().lower()
    if not re.search(r"^xm1p1a\s", netlist, flags=re.MULTILINE):
        raise ModelError("the netlist has no XM1P1A: run this bench on the schematics (--schematic)")

    # Share the devices among decks that run side by side
    # Each deck repeats the nominal run, so a part's shifts are against its own nominal gains.
    parts = [found[index::PARTS] for index in range(PARTS)]
    decks = [write_deck(environment, part, f"spread{index}") for index, part in enumerate(parts)]
    print(f"spread: moving {len(found)} devices by one sigma each in {PARTS} decks, codes "
          f"{', '.join(map(str, CODES))}, common mode at code {CM_CODE}", flush=True)
    with ThreadPoolExecutor(PARTS) as pool:
        logs = list(pool.map(lambda deck: run_deck(deck, deck.with_suffix(".log")), decks))
    shifts = []
    for index, (part, log) in enumerate(zip(parts, logs)):
        measured = read_shifts(log)
        if [(cell, name) for cell, name, _, _ in measured] != [(device.cell, device.name) for device in part]:
            raise ModelError(f"spread{index}.log: {len(measured)} of {len(part)} devices measured")
        shifts += measured

    # Write each device's share
    with open(environment.folder / RESULTS, "w") as handle:
        handle.write("cell,device,sigma," + ",".join(f"code{code}_db" for code in CODES)
                     + f",cm_code{CM_CODE}_real,cm_code{CM_CODE}_imag\n")
        for cell, name, sigma, change in shifts:
            gains = ",".join(f"{value:.5f}" for value in change[:len(CODES)])
            handle.write(f"{cell},{name},{sigma:.6g},{gains},{change[-2]:.4e},{change[-1]:.4e}\n")

    # Print the spread of each code and of each block
    for index, code in enumerate(CODES):
        print(f"spread_code{code}_db = {spread(shifts, index):.4g}")
        for cell in CELLS:
            share = spread([row for row in shifts if row[0] == cell], index)
            print(f"{cell}_code{code}_db = {share:.4g}")
        largest = max(shifts, key=lambda row: abs(row[3][index]))
        print(f"spread: code {code}, largest share {largest[0]} {largest[1]} {largest[3][index]:+.4f} dB", flush=True)

    # Print the common-mode transfer of each block and its largest shares
    print(f"cm_code{CM_CODE}_db = {common_mode_db(shifts):.4g}")
    for cell in CELLS:
        print(f"{cell}_cm_code{CM_CODE}_db = {common_mode_db([row for row in shifts if row[0] == cell]):.4g}")
    for cell, name, _, change in sorted(shifts, key=lambda row: -common_mode(row[3]))[:8]:
        print(f"spread: code {CM_CODE} common mode, {cell} {name} {common_mode_db([(cell, name, 0, change)]):.1f} dB",
              flush=True)
    return 0


def main():
    return bench_main("spread", "freqgain.spread", run_bench)


if __name__ == "__main__":
    sys.exit(main())
