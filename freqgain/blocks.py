"""Block simulations behind the freqgain model"""

from dataclasses import dataclass
import math
import os
from pathlib import Path
import re
import subprocess
import sys

import numpy as np
from scipy.interpolate import CubicSpline

from freqgain import model
from freqgain.model import ModelError

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
CORE = ROOT / "spice" / "fg_core.spice"

# The kit needs HSPICE compatibility, and every run takes one thread.
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

# Core instances that stand for each device of the model
DEVICES = {"M1": "XM1P", "M2": "XM2P", "LOAD": "XMLP", "RL": "XRLP", "RS": "XRSP"}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


@dataclass
class Environment:
    folder: Path
    corner: str
    vdd: float
    temperature: float
    header: Path
    netlist: Path

    @classmethod
    def from_signoff(cls, environ):
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP",
                                     "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not environ.get(name)]
        if missing:
            raise ModelError(f"not run by signoff: {' '.join(missing)} unset")
        return cls(Path(environ["SIGNOFF_DIR"]), environ["SIGNOFF_CORNER"], float(environ["SIGNOFF_VDD"]),
                   float(environ["SIGNOFF_TEMP"]), Path(environ["SIGNOFF_HEADER"]),
                   Path(environ["SIGNOFF_NETLIST"]))


def device_cards(schematic=CORE):
    """Model name and parameters of each core device, as the schematic gives them"""
    cards = {}
    for line in Path(schematic).read_text().splitlines():
        fields = line.split("$")[0].split()
        if not fields:
            continue
        for role, instance in DEVICES.items():
            if fields[0] == instance:
                start = next((index for index, field in enumerate(fields) if field.startswith("sky130_fd_pr__")), None)
                if start is None:
                    raise ModelError(f"{schematic}: {instance} names no kit device")
                cards[role] = " ".join(fields[start:])
    missing = sorted(set(DEVICES) - set(cards))
    if missing:
        raise ModelError(f"{schematic}: no instance for {' '.join(DEVICES[role] for role in missing)}")
    return cards


def size(card, name):
    match = re.search(rf"\b{name}=({NUMBER})", card)
    if not match:
        raise ModelError(f"device card without {name}: {card}")
    return float(match[1])


def geometry(cards):
    """Gate area terms of the noise equations, in metres"""
    return model.Geometry(
        w1=size(cards["M1"], "w") * 1e-6, l1=size(cards["M1"], "l") * 1e-6,
        w2=size(cards["M2"], "w") * 1e-6, l2=size(cards["M2"], "l") * 1e-6,
        w_load=size(cards["LOAD"], "w") * 1e-6, l_load=size(cards["LOAD"], "l") * 1e-6)


def write_deck(environment, name, cards, parameters=None):
    text = (DECKS / f"{name}.sp").read_text()
    text = text.replace(".include HEADER", f".include {environment.header}")
    text = text.replace(".include NETLIST", f".include {environment.netlist}")
    for role, card in cards.items():
        text = re.sub(rf"\bDEVICE_{role}\b", card, text)
    if "DEVICE_" in text:
        raise ModelError(f"{name}.sp: a device placeholder is left")
    if parameters:
        line = ".param " + " ".join(f"{key}={value:.6g}" for key, value in parameters.items())
        text = re.sub(r"^\.param .*$", line, text, count=1, flags=re.MULTILINE)
    path = environment.folder / f"model_{name}.sp"
    path.write_text(text)
    return path


def simulate(environment, name, cards, parameters=None):
    """Run one deck in the run folder and return its printed output"""
    environment.folder.mkdir(parents=True, exist_ok=True)
    (environment.folder / ".spiceinit").write_text(SPICEINIT)
    deck = write_deck(environment, name, cards, parameters)
    print(f"model: simulating {deck.name}", flush=True)
    return run_deck(deck, environment.folder / f"model_{name}.log")


def run_deck(deck, log):
    """Run ngspice on a deck in its own folder and return its log; an exit or error line fails"""
    with open(log, "w") as output:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=output,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text()
    errors = [line for line in text.splitlines() if line.lstrip().lower().startswith("error")]
    if status != 0 or errors:
        raise ModelError(f"{deck.name} failed (exit {status}): {errors[0] if errors else 'see ' + log.name}")
    return text


def printed(text, name, source):
    """The value of one 'name = number' line; absent or repeated is an error"""
    values = re.findall(rf"^{name} = ({NUMBER})\s*$", text, flags=re.MULTILINE)
    if len(values) != 1:
        raise ModelError(f"{source}: {len(values)} lines of {name}, expected one")
    return float(values[0])


def read_columns(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames"""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3 or lines[0][1:] != names:
        raise ModelError(f"{path}: header is not a scale then {' '.join(names)}")
    try:
        data = np.array([[float(field) for field in line] for line in lines[1:]])
    except ValueError:
        raise ModelError(f"{path}: not a number") from None
    if data.shape[1] != len(names) + 1 or not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: ragged or not finite")
    columns = {name: data[:, index + 1] for index, name in enumerate(names)}
    columns["scale"] = data[:, 0]
    return columns


def read_points(text, source):
    """VC - VS, VS and both VSN at every code, from the control deck's point lines"""
    points = {}
    for match in re.finditer(rf"^point (\d+) ({NUMBER}) ({NUMBER}) ({NUMBER}) ({NUMBER})\s*$", text,
                             flags=re.MULTILINE):
        points[int(match[1])] = [float(value) for value in match.groups()[1:]]
    if sorted(points) != list(range(model.CODES)):
        raise ModelError(f"{source}: operating points for {len(points)} of {model.CODES} codes")
    return [points[code] for code in range(model.CODES)]


def fit_devices(environment, cards, common, control, sources):
    """Fit the triode, follower and load laws from the device sweeps"""
    text = simulate(environment, "devices", cards)
    folder = environment.folder
    kelvin = environment.temperature + model.KELVIN

    # Fit M1 over the gate and source voltages that the codes reach, currents and conductances
    triode = read_columns(folder / "triode.txt", ["v(g1)", "v(d1)", "i(vd1)"])
    gates, drains = np.unique(triode["v(g1)"].round(6)), np.unique(triode["v(d1)"].round(6))
    if len(gates) * len(drains) != len(triode["scale"]):
        raise ModelError("triode.txt is not a whole grid of gate and drain voltages")
    current = -triode["i(vd1)"].reshape(len(drains), len(gates)).T
    conductance = np.gradient(current, drains, axis=1)
    vgs, vds = np.meshgrid(gates, drains, indexing="ij")
    # Keep the band of drain voltages that the codes' own VSN passes through
    path = np.interp(vgs, common + np.asarray(control), sources)
    low, high = common + min(control) - 0.05, common + max(control) + 0.1
    keep = (vgs >= low) & (vgs <= high) & (np.abs(vds - path) <= 0.05)
    m1 = model.fit_channel(vgs[keep], vds[keep], current[keep], kelvin, conductance=conductance[keep])

    # Fit M2 across the branch currents, with channel-length modulation from two drain voltages
    follower = read_columns(folder / "follower.txt", ["v(g2)", "i(vd2)", "i(vd2b)"])
    vgs2, low_drain, high_drain = follower["v(g2)"], -follower["i(vd2)"], -follower["i(vd2b)"]
    keep = (low_drain > 30e-6) & (low_drain < 2e-3)
    drain = environment.vdd / 2 - 0.1
    ratio = np.median(high_drain[keep] / low_drain[keep])
    lambda_ = float((ratio - 1) / (drain + 0.1 - ratio * drain))
    m2 = model.fit_channel(vgs2[keep], np.full(keep.sum(), drain), low_drain[keep], kelvin, lambda_)

    # Tabulate the load against its gate
    load = read_columns(folder / "load.txt", ["v(gl)", "i(vdl)", "i(vdlb)"])
    gate = load["v(gl)"]
    load_current = CubicSpline(gate, load["i(vdl)"])
    load_conductance = CubicSpline(gate, (load["i(vdlb)"] - load["i(vdl)"]) / 0.05)

    resistors = (printed(text, "load_resistance", "devices"), printed(text, "sense_resistance", "devices"))
    return m1, m2, load_current, load_conductance, resistors


def fit_noise(environment, cards, corner):
    """Noise coefficients from each device's drain noise at its code-31 working point"""
    branch = model.branch_point(corner.triode, corner.follower, corner.control[-1], corner.common, corner.vdd / 2)
    load_gate, load_gm, _ = model.load_point(corner, branch.current)
    parameters = {"vg1": corner.common + branch.control, "vd1": branch.source,
                  "vg2": corner.common - branch.source, "vd2": environment.vdd / 2 - branch.source,
                  "vgl": load_gate, "vdl": environment.vdd / 2}
    simulate(environment, "noise", cards, parameters)
    folder = environment.folder
    kelvin = environment.temperature + model.KELVIN
    four_kt = 4 * model.BOLTZMANN * kelvin
    shape = geometry(cards)

    fitted = {}
    for name in ("triode", "follower", "load"):
        columns = read_columns(folder / f"noise_{name}.txt", [name])
        fitted[name] = model.fit_flicker(columns["scale"], columns[name] ** 2)

    return model.NoiseCoefficients(
        gamma1=fitted["triode"][0] / (four_kt * branch.gch1),
        kf1=fitted["triode"][1] * shape.w1 * shape.l1 / branch.gm1 ** 2,
        gamma2=fitted["follower"][0] / (four_kt * branch.gm2),
        kf2=fitted["follower"][1] * shape.w2 * shape.l2 / branch.gm2 ** 2,
        gamma_load=fitted["load"][0] / (four_kt * load_gm),
        kf_load=fitted["load"][1] * shape.w_load * shape.l_load / load_gm ** 2,
        ef1=fitted["triode"][2], ef2=fitted["follower"][2], ef_load=fitted["load"][2])


def run_bench(environment):
    cards = device_cards()

    # Simulate the gain-control path with the core, and the transistor reference at code 31
    text = simulate(environment, "control", {})
    points = read_points(text, "control")
    control = [point[0] for point in points]
    common = float(np.mean([point[1] for point in points]))
    transistor_gain = printed(text, "transistor_gain", "control")
    measured_resistance = printed(text, "output_resistance", "control")
    measured_pole = printed(text, "output_pole", "control")

    # Fit the devices and the output node
    sources = [(point[2] + point[3]) / 2 for point in points]
    m1, m2, load_current, load_conductance, (load_resistance, sense_resistance) = fit_devices(
        environment, cards, common, control, sources)
    corner = model.Corner(
        name=environment.corner, vdd=environment.vdd, temperature=environment.temperature + model.KELVIN,
        control=control, common=common, triode=m1, follower=m2, load_current=load_current,
        load_conductance=load_conductance, load_resistance=load_resistance, sense_resistance=sense_resistance,
        output_capacitance=1 / (2 * math.pi * measured_resistance * measured_pole))
    corner.coefficients = fit_noise(environment, cards, corner)
    corner.geometry = geometry(cards)

    # Tabulate every code
    rows = [model.code_row(corner, code) for code in range(model.CODES)]
    top = rows[-1]
    gain_error = abs(top["gain_db"] - 20 * math.log10(transistor_gain))
    steps = [later["gain_db"] - earlier["gain_db"] for earlier, later in zip(rows, rows[1:])]
    source_error = max(abs(model.branch_point(m1, m2, point[0], common, environment.vdd / 2).source - point[2]) for point in points)

    # Write the tables
    target = ROOT / "build" / "model" / environment.corner
    target.mkdir(parents=True, exist_ok=True)
    model.write_csv(target / "codes.csv", model.CODE_COLUMNS, rows)
    model.write_csv(target / "noise_density.csv", model.DENSITY_COLUMNS, model.density_rows(corner))
    figures = {
        "gain_error_db": gain_error,
        "gain_max_db": top["gain_db"],
        "transistor_gain_max_db": 20 * math.log10(transistor_gain),
        "gain_min_db": rows[0]["gain_db"],
        "gain_step_min_db": min(steps),
        "f3db_mhz": top["f3db_mhz"],
        "noise_nv": top["noise_nv"],
        "hd3_dbc": top["hd3_dbc"],
        "k1_ma_v2": 1e3 * m1.beta,
        "vt1_v": m1.vt,
        "source_error_mv": 1e3 * source_error,
        "output_capacitance_pf": 1e12 * corner.output_capacitance,
    }

    # Find the largest input for the HD3 limit at the codes of the range bench
    for code in model.RANGE_CODES:
        figures[f"vin_code{code}_vppd"] = model.input_range(corner, code)
    folder = os.path.relpath(environment.folder, ROOT)
    origin = f"# model bench at {environment.corner}, run folder {folder}\n"
    (target / "figures.txt").write_text(origin + "".join(f"{name} = {value:.6g}\n" for name, value in figures.items()))
    print(f"model: wrote {target}", flush=True)
    model.print_table(rows)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def bench_main(name, module, run):
    """Run one command bench at the corner that signoff sets"""
    if sys.argv[1:] != ["bench"]:
        print(f"usage: python3 -m {module} bench (run by signoff at one corner)", file=sys.stderr)
        return 2
    try:
        return run(Environment.from_signoff(os.environ))
    except (ModelError, OSError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1


def main():
    return bench_main("model", "freqgain.blocks", run_bench)


if __name__ == "__main__":
    sys.exit(main())
