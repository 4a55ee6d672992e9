"""Netlists that the benches build from the logic"""

import importlib.util
import re
import tomllib
from pathlib import Path

import pytest

from freqgain import tables

ROOT = Path(__file__).resolve().parent.parent
KIT_CELL = re.compile(r"\bsky130_fd_sc_hd__\w+")


def kit_cells(path):
    if not path.is_file():
        pytest.fail(f"{path.relative_to(ROOT)} is missing: run make rtl first")
    text = path.read_text()
    return set(KIT_CELL.findall(text))


def test_command_benches_list_every_kit_cell_of_the_held_circuit():
    used = kit_cells(ROOT / "build" / "fg_range_map_ideal.spice") | kit_cells(ROOT / "spice" / "fg_analog.spice")
    config = tomllib.loads((ROOT / "signoff" / "freqgain.toml").read_text())
    benches = {bench["name"]: bench for bench in config["bench"]}
    for name in ("range", "spread"):
        missing = used - set(benches[name]["cell"])
        assert not missing, f"bench {name} lacks {sorted(missing)}"


def test_held_circuit_swaps_only_the_decoder():
    product = (ROOT / "spice" / "fg_analog.spice").read_text().splitlines()
    held_path = ROOT / "build" / "fg_analog_held.spice"
    if not held_path.is_file():
        pytest.fail("build/fg_analog_held.spice is missing: run make rtl first")
    held = held_path.read_text().splitlines()
    assert len(held) == len(product)
    changed = [(a, b) for a, b in zip(product[1:], held[1:]) if a != b]
    assert [a.split()[-1] for a, _ in changed] == ["../build/fg_decoder_hd.spice", "fg_decoder_hd"]
    assert [b.split()[-1] for _, b in changed] == ["../build/fg_range_map_ideal.spice", "fg_range_map_ideal"]


def test_tap_table_follows_the_string():
    # the string's last column names the code that each tap serves
    string = {}
    for line in (ROOT / "spice" / "fg_dac.spice").read_text().splitlines():
        fields = line.split()
        if fields and re.fullmatch(r"Xseg\d+", fields[0]):
            string[int(fields[2][3:])] = int(fields[-1])
    table, _ = tables.read_tap_table(tables.TAP_TABLE)
    assert sorted(string) == list(range(32))
    for tap, code in string.items():
        assert table[code] == tap, f"code {code}: string tap {tap}, table tap {table[code]}"


def test_ideal_table_follows_the_rtl(tmp_path):
    spec = importlib.util.spec_from_file_location("range_map_ideal", ROOT / "scripts" / "range_map_ideal.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    table, bounds = tables.read_tap_table(ROOT / "rtl" / "fg_range_map.sv")
    assert bounds == {"B": 11, "C": 22}
    text = module.netlist(table, bounds, "rtl/fg_range_map.sv")
    for bit in range(5):
        points = re.search(rf"^Bsel{bit} .*pwl\(v\(code, VSS\), (.*)\)$", text, re.MULTILINE).group(1)
        numbers = [int(number) for number in points.split(", ")]
        assert numbers[0::2] == list(range(32))
        assert numbers[1::2] == [(table[code] >> bit) & 1 for code in range(32)]

    # a table that maps two codes onto one tap is refused
    broken = tmp_path / "broken.sv"
    broken.write_text((ROOT / "rtl" / "fg_range_map.sv").read_text().replace("5'd0:  TAP = 5'd4;", "5'd0:  TAP = 5'd6;"))
    with pytest.raises(tables.TableError):
        tables.read_tap_table(broken)
