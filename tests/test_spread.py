"""Gain spread sensitivity tests"""

import math
import os
from pathlib import Path

import pytest

from freqgain import spread
from freqgain.model import ModelError

ROOT = Path(__file__).resolve().parent.parent
CONSTANTS = {model: 5e-3 for model in spread.FETS} | {spread.RESISTOR: 2e-2}


def log(*rows):
    return "\n".join(["ngspice noise", *rows, "more noise"]) + "\n"


def test_shifts_against_nominal():
    text = log("sens nominal none 0 20.0 -6.0 1e-4 0", "sens fg_bias XMN1 0.00244 20.2 -5.5 1e-4 3e-3",
               "sens fg_core XM1P1A 0.00223 19.9 -6.3 -3.9e-3 0")
    shifts = spread.read_shifts(text)
    assert [row[:2] for row in shifts] == [("fg_bias", "XMN1"), ("fg_core", "XM1P1A")]
    assert shifts[0][3] == pytest.approx([0.2, 0.5, 0, 3e-3])
    assert spread.spread(shifts, 0) == pytest.approx(math.hypot(0.2, 0.1))


def test_common_mode_adds_each_device_in_quadrature():
    text = log("sens nominal none 0 20.0 -6.0 1e-4 0", "sens fg_bias XMN1 0.00244 20.2 -5.5 1e-4 3e-3",
               "sens fg_core XM1P1A 0.00223 19.9 -6.3 -3.9e-3 0")
    shifts = spread.read_shifts(text)
    assert spread.common_mode(shifts[1][3]) == pytest.approx(4e-3)
    assert spread.common_mode_db(shifts) == pytest.approx(20 * math.log10(5e-3))
    assert spread.common_mode_db([]) == -math.inf


def test_shifts_need_the_nominal_first():
    with pytest.raises(ModelError):
        spread.read_shifts(log("sens fg_bias XMN1 0.00244 20.2 -5.5 0 0", "sens nominal none 0 20.0 -6.0 0 0"))


def test_shifts_need_every_code():
    with pytest.raises(ModelError):
        spread.read_shifts(log("sens nominal none 0 20.0 0 0"))


def test_devices_of_the_schematics():
    found = spread.devices(CONSTANTS)
    names = {(device.cell, device.name) for device in found}
    assert {("fg_core", "XM1P1A"), ("fg_bias", "XMN1"), ("fg_core", "XRLP"), ("fg_vcbuf", "Xdiode")} <= names
    assert {device.cell for device in found} == set(spread.CELLS)
    first = next(device for device in found if device.name == "XMN1")
    assert first.path == "m.x1.xb.x1.xbias.xmn1.msky130_fd_pr__nfet_01v8_lvt"
    assert first.sigma == pytest.approx(5e-3 / math.sqrt(2.5 * 2))
    resistor = next(device for device in found if device.name == "XRLP")
    assert resistor.parameter == "resistance" and resistor.path.endswith(".xrlp.rbody")


def test_devices_need_every_cell(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text("XCORE a b fg_core\n")
    with pytest.raises(ModelError):
        spread.devices(CONSTANTS, top=top)


def test_constants_of_the_kit():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    if not (Path(root) / "sky130A").is_dir():
        pytest.fail(f"no kit under {root}")
    constants = spread.mismatch_constants(root)
    assert set(constants) == set(CONSTANTS)
    assert all(0 < value < 0.1 for value in constants.values())


def test_constants_need_the_kit(tmp_path):
    with pytest.raises(ModelError):
        spread.mismatch_constants(tmp_path / "nokit")
