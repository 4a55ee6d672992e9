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

from freqgain import model, tables
from freqgain.model import ModelError

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
CORE = ROOT / "spice" / "fg_core.spice"

# The kit needs HSPICE compatibility, and every run takes one thread.
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

# Core instances that stand for each device of the model
# M1 stands for the top device of one unit, whose stack the decks rebuild.
DEVICES = {"M1": "XM1P1A", "M2": "XM2P", "LOAD": "XMLP", "RL": "XRLP", "RS": "XRSP", "FLOOR": "XFLP"}
UNIT_STACK = ("XM1P1A", "XM1P1B", "XM1P1C")
GROUP_GATES = {"VC": 1, "VG2": 2, "VG3": 3}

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


def instances(schematic):
    """Nodes and kit card of every kit device in a schematic, by instance name"""
    found = {}
    for line in Path(schematic).read_text().splitlines():
        fields = line.split("$")[0].split()
        if not fields or not fields[0].upper().startswith("X"):
            continue
        start = next((index for index, field in enumerate(fields) if field.startswith("sky130_fd_pr__")), None)
        if start is not None:
            found[fields[0]] = (fields[1:start], " ".join(fields[start:]))
    return found


def device_cards(schematic=CORE):
    """Model name and parameters of each core device, as the schematic gives them"""
    found = instances(schematic)
    missing = [instance for instance in (*DEVICES.values(), *UNIT_STACK) if instance not in found]
    if missing:
        raise ModelError(f"{schematic}: no instance for {' '.join(missing)}")
    cards = {role: found[instance][1] for role, instance in DEVICES.items()}
    stack = sorted(name for name in found if re.fullmatch(r"XM1P1[A-Z]", name))
    if stack != sorted(UNIT_STACK):
        raise ModelError(f"{schematic}: a unit of M1 is {' '.join(stack)}, the model's decks {' '.join(UNIT_STACK)}")
    if any(found[instance][1] != cards["M1"] for instance in UNIT_STACK):
        raise ModelError(f"{schematic}: the devices of {' '.join(UNIT_STACK)} differ")
    return cards


def group_units(schematic=CORE):
    """Units of M1 in each gate group of the P side, counted from the top device of each stack"""
    counts = {group: 0 for group in GROUP_GATES.values()}
    for name, (nodes, _) in instances(schematic).items():
        match = re.fullmatch(r"XM1P\d+A", name)
        if match and nodes[0] == "SNP":
            if nodes[1] not in GROUP_GATES:
                raise ModelError(f"{schematic}: {name} has its gate on {nodes[1]}, which is no gate group")
            counts[GROUP_GATES[nodes[1]]] += 1
    return counts


def check_ranges(schematic=CORE):
    """The model's units of each range against the groups that the schematic holds"""
    counts = group_units(schematic)
    on = {"A": counts[1], "B": counts[1] + counts[2], "C": counts[1] + counts[2] + counts[3]}
    for gain_range in model.RANGES:
        if on[gain_range.name] != gain_range.units:
            raise ModelError(f"{schematic}: range {gain_range.name} turns on {on[gain_range.name]} units of M1, "
                             f"the model {gain_range.units}")


def read_taps(path=tables.TAP_TABLE):
    """The string tap of every code from the range map, whose range starts must be the model's"""
    try:
        taps, firsts = tables.read_tap_table(path)
    except tables.TableError as error:
        raise ModelError(str(error)) from error
    expected = {gain_range.name: gain_range.first for gain_range in model.RANGES[1:]}
    if firsts != expected:
        raise ModelError(f"{path}: range starts {firsts}, the model {expected}")
    return [taps[code] for code in range(model.CODES)]


def size(card, name):
    match = re.search(rf"\b{name}=({NUMBER})", card)
    if not match:
        raise ModelError(f"device card without {name}: {card}")
    return float(match[1])


def geometry(cards):
    """Gate area terms of the noise equations, in metres, with M1 as one unit"""
    return model.Geometry(
        w1=size(cards["M1"], "w") * 1e-6, l1=len(UNIT_STACK) * size(cards["M1"], "l") * 1e-6,
        w2=size(cards["M2"], "w") * 1e-6, l2=size(cards["M2"], "l") * 1e-6,
        w_load=size(cards["LOAD"], "w") * 1e-6, l_load=size(cards["LOAD"], "l") * 1e-6)


def write_deck(environment, name, cards, parameters=None, words=None):
    text = (DECKS / f"{name}.sp").read_text()
    text = text.replace(".include HEADER", f".include {environment.header}")
    text = text.replace(".include NETLIST", f".include {environment.netlist}")
    for word, value in (words or {}).items():
        if not re.search(rf"\b{word}\b", text):
            raise ModelError(f"{name}.sp: no {word} to replace")
        text = re.sub(rf"\b{word}\b", value, text)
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


def prepare(environment, name, cards, parameters=None, words=None):
    environment.folder.mkdir(parents=True, exist_ok=True)
    (environment.folder / ".spiceinit").write_text(SPICEINIT)
    deck = write_deck(environment, name, cards, parameters, words)
    print(f"model: simulating {deck.name}", flush=True)
    return deck, environment.folder / f"model_{name}.log"


def simulate(environment, name, cards, parameters=None, words=None):
    """Run one deck in the run folder and return its printed output"""
    return run_deck(*prepare(environment, name, cards, parameters, words))


def start_deck(deck, log):
    """Start ngspice on a deck in its own folder, for finish_deck to collect"""
    with open(log, "w") as output:
        return subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=output,
                                stderr=subprocess.STDOUT)


def finish_deck(process, deck, log):
    return checked_log(process.wait(), deck, log)


def run_deck(deck, log):
    """Run ngspice on a deck in its own folder and return its log"""
    with open(log, "w") as output:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=output,
                                stderr=subprocess.STDOUT).returncode
    return checked_log(status, deck, log)


def checked_log(status, deck, log):
    """The log of a finished run; an exit status or an error line fails"""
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


def source_band(vgs, vds, gates, sources, width=0.05):
    """Grid points within width of the VSN that one range's codes pass through, over their gate span

    The path reaches width below the lowest gate and twice width above the highest.
    """
    order = np.argsort(gates)
    gates, sources = np.asarray(gates)[order], np.asarray(sources)[order]
    path = np.interp(vgs, gates, sources)
    return (vgs >= gates[0] - width) & (vgs <= gates[-1] + 2 * width) & (np.abs(vds - path) <= width)


def fit_devices(environment, cards, points):
    """Fit the triode, follower and load laws from the device sweeps"""
    text = simulate(environment, "devices", cards)
    folder = environment.folder
    kelvin = environment.temperature + model.KELVIN

    # Fit one unit of M1 over the gate and source voltages that each range reaches
    triode = read_columns(folder / "triode.txt", ["v(g1)", "v(d1)", "i(vd1)"])
    gates, drains = np.unique(triode["v(g1)"].round(6)), np.unique(triode["v(d1)"].round(6))
    if len(gates) * len(drains) != len(triode["scale"]):
        raise ModelError("triode.txt is not a whole grid of gate and drain voltages")
    current = -triode["i(vd1)"].reshape(len(drains), len(gates)).T
    conductance = np.gradient(current, drains, axis=1)
    vgs, vds = np.meshgrid(gates, drains, indexing="ij")
    keep = np.zeros_like(vgs, dtype=bool)
    for gain_range in model.RANGES:
        codes = [points[code] for code in gain_range.codes]
        keep |= source_band(vgs, vds, [point[0] + point[1] for point in codes],
                            [(point[2] + point[3]) / 2 for point in codes])
    m1 = model.fit_channel(vgs[keep], vds[keep], current[keep], kelvin, conductance=conductance[keep])

    # Fit M2 across the branch currents, with channel-length modulation from two drain voltages
    follower = read_columns(folder / "follower.txt", ["v(g2)", "i(vd2)", "i(vd2b)"])
    vgs2, low_drain, high_drain = follower["v(g2)"], -follower["i(vd2)"], -follower["i(vd2b)"]
    keep = (low_drain > 10e-6) & (low_drain < 2e-3)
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
    """Noise coefficients from each device's drain noise at its code-31 working point

    The deck holds one unit of M1, which carries its share of the branch at the same voltages.
    """
    code = model.CODES - 1
    units = model.range_of(code).units
    branch = model.code_branch(corner, code)
    load_gate, load_gm, _ = model.load_point(corner, branch.current)
    parameters = {"vg1": branch.common + branch.control, "vd1": branch.source,
                  "vg2": branch.common - branch.source, "vd2": environment.vdd / 2 - branch.source,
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
        gamma1=fitted["triode"][0] / (four_kt * branch.gch1 / units),
        kf1=fitted["triode"][1] * shape.w1 * shape.l1 / (branch.gm1 / units) ** 2,
        gamma2=fitted["follower"][0] / (four_kt * branch.gm2),
        kf2=fitted["follower"][1] * shape.w2 * shape.l2 / branch.gm2 ** 2,
        gamma_load=fitted["load"][0] / (four_kt * load_gm),
        kf_load=fitted["load"][1] * shape.w_load * shape.l_load / load_gm ** 2,
        ef1=fitted["triode"][2], ef2=fitted["follower"][2], ef_load=fitted["load"][2])


def compare_gains(rows, gains):
    """Model against circuit gain at every code, and the largest difference"""
    differences = [row["gain_db"] - gain for row, gain in zip(rows, gains)]
    for row, gain, difference in zip(rows, gains, differences):
        print(f"model: code {row['code']:>2} range {model.range_of(row['code']).name} tap {row['tap']:>2}: "
              f"model {row['gain_db']:7.3f} dB, circuit {gain:7.3f} dB, difference {difference:+.3f} dB", flush=True)
    return max(abs(difference) for difference in differences)


def run_bench(environment):
    cards = device_cards()
    check_ranges()
    taps = read_taps()
    words = {"TAPS": " ".join(str(tap) for tap in taps),
             **{f"RANGE_{gain_range.name}_FIRST": str(gain_range.first) for gain_range in model.RANGES[1:]}}

    # Start the whole circuit's gains, which run beside the block decks
    gains_deck, gains_log = prepare(environment, "gains", {}, words={"ROOT": str(ROOT)})
    circuit = start_deck(gains_deck, gains_log)
    try:
        corner, figures, rows, laws = fit_corner(environment, cards, taps, words)
    except BaseException:
        circuit.wait()
        raise
    finish_deck(circuit, gains_deck, gains_log)

    # Compare the table with the circuit
    gains = tables.read_code_gains(gains_log)
    figures["table_error_db"] = compare_gains(rows, gains)

    # Write the tables
    target = ROOT / "build" / "model" / environment.corner
    target.mkdir(parents=True, exist_ok=True)
    model.write_csv(target / "codes.csv", model.CODE_COLUMNS, rows)
    model.write_csv(target / "ranges.csv", model.LAW_COLUMNS, laws)
    model.write_csv(target / "noise_density.csv", model.DENSITY_COLUMNS, model.density_rows(corner))
    folder = os.path.relpath(environment.folder, ROOT)
    origin = f"# model bench at {environment.corner}, run folder {folder}\n"
    (target / "figures.txt").write_text(origin + "".join(f"{name} = {value:.6g}\n" for name, value in figures.items()))
    print(f"model: wrote {target}", flush=True)
    model.print_table(rows)
    model.print_laws(laws)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def fit_corner(environment, cards, taps, words):
    """Fit the model at the corner and tabulate every code and range"""

    # Simulate the gain-control path with the core, and the transistor reference at code 31
    text = simulate(environment, "control", {"FLOOR": cards["FLOOR"]}, words=words)
    points = read_points(text, "control")
    transistor_gain = printed(text, "transistor_gain", "control")
    measured_resistance = printed(text, "output_resistance", "control")
    measured_pole = printed(text, "output_pole", "control")

    # Fit the devices and the output node
    m1, m2, load_current, load_conductance, (load_resistance, sense_resistance) = fit_devices(
        environment, cards, points)
    corner = model.Corner(
        name=environment.corner, vdd=environment.vdd, temperature=environment.temperature + model.KELVIN,
        taps=taps, control=[point[0] for point in points], common=[point[1] for point in points], triode=m1,
        follower=m2, floor_current=printed(text, "floor_current", "control"), load_current=load_current,
        load_conductance=load_conductance, load_resistance=load_resistance, sense_resistance=sense_resistance,
        output_capacitance=1 / (2 * math.pi * measured_resistance * measured_pole))

    # Take RL from the output resistance at code 31, since the drawn resistor has more heads than its schematic
    top_branch = model.code_branch(corner, model.CODES - 1)
    _, _, top_load_conductance = model.load_point(corner, top_branch.current)
    corner.load_resistance = model.load_resistance_for(measured_resistance, top_load_conductance, top_branch)
    corner.coefficients = fit_noise(environment, cards, corner)
    corner.geometry = geometry(cards)

    # Tabulate every code and fit each range's law
    rows = [model.code_row(corner, code) for code in range(model.CODES)]
    laws = [model.law_row(corner, model.fit_range(corner, gain_range), rows) for gain_range in model.RANGES]
    top = rows[-1]
    steps = [later["gain_db"] - earlier["gain_db"] for earlier, later in zip(rows, rows[1:])]
    source_error = max(abs(model.code_branch(corner, code).source - point[2]) for code, point in enumerate(points))
    figures = {
        "gain_error_db": abs(top["gain_db"] - 20 * math.log10(transistor_gain)),
        "gain_max_db": top["gain_db"],
        "transistor_gain_max_db": 20 * math.log10(transistor_gain),
        "gain_min_db": rows[0]["gain_db"],
        "gain_step_min_db": min(steps),
        "f3db_mhz": top["f3db_mhz"],
        "noise_nv": top["noise_nv"],
        "hd3_dbc": top["hd3_dbc"],
        "k1_ma_v2": 1e3 * m1.beta * model.range_of(model.CODES - 1).units,
        "vt1_v": m1.vt,
        "rl_kohm": corner.load_resistance / 1e3,
        "rl_device_kohm": load_resistance / 1e3,
        "floor_ua": 1e6 * corner.floor_current,
        "source_error_mv": 1e3 * source_error,
        "output_capacitance_pf": 1e12 * corner.output_capacitance,
    }
    for law in laws:
        name = law["range"].lower()
        figures[f"v0_{name}_mv"] = law["v0_mv"]
        figures[f"af_{name}"] = law["af"]
        figures[f"law_error_{name}_db"] = law["law_error_db"]

    # Find the largest input for the HD3 limit at the codes of the range bench
    for code in model.RANGE_CODES:
        figures[f"vin_code{code}_vppd"] = model.input_range(corner, code)
    return corner, figures, rows, laws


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
