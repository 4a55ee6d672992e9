"""Netlists that the benches build from the logic"""

import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
KIT_CELL = re.compile(r"\bsky130_fd_sc_hd__\w+")


def kit_cells(path):
    if not path.is_file():
        pytest.fail(f"{path.relative_to(ROOT)} is missing: run make rtl first")
    text = path.read_text()
    return set(KIT_CELL.findall(text))


def test_command_benches_list_every_kit_cell_of_the_held_circuit():
    used = kit_cells(ROOT / "build" / "fg_range_map_hd.spice") | kit_cells(ROOT / "spice" / "fg_analog.spice")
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
    assert [b.split()[-1] for _, b in changed] == ["../build/fg_range_map_hd.spice", "fg_range_map_hd"]


def test_tap_table_follows_the_string():
    # the string's last column names the code that each tap serves
    string = {}
    for line in (ROOT / "spice" / "fg_dac.spice").read_text().splitlines():
        fields = line.split()
        if fields and re.fullmatch(r"Xseg\d+", fields[0]):
            string[int(fields[2][3:])] = int(fields[-1])
    table = {}
    for match in re.finditer(r"5'd(\d+):\s+TAP = 5'd(\d+);", (ROOT / "rtl" / "fg_range_map.sv").read_text()):
        table[int(match.group(1))] = int(match.group(2))
    assert sorted(string) == list(range(32)) and sorted(table) == list(range(32))
    for tap, code in string.items():
        assert table[code] == tap, f"code {code}: string tap {tap}, table tap {table[code]}"
