import json
import os
import re
from pathlib import Path

import pytest
from conftest import ROOT

TECH = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json")
CELLS = ["cccii", "gain_mirror", "z_copy", "rx_dac", "ofs_dac", "bias_dist"]
MODELS = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}
SCALE = {"": 1.0, "u": 1e-6, "n": 1e-9, "m": 1e-3, "p": 1e-12}


def metres(text):
    match = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)([unmp]?)", text.strip().lower())
    if not match:
        raise ValueError(f"unreadable size {text!r}")
    return float(match[1]) * SCALE[match[2]]


def pcell_limits():
    params = json.loads(TECH.read_text())["techParams"]
    return {model: {key: metres(params[f"{prefix}_{key}"]) if key != "maxNG" else int(params[f"{prefix}_{key}"])
                    for key in ("minW", "maxW", "minL", "maxL", "maxNG")} for model, prefix in MODELS.items()}


def devices(text):
    """Each sg13_hv MOS line of a netlist: name, model, finger width, length and finger count."""
    found = []
    for line in text.splitlines():
        words = line.split()
        models = [word for word in words if word.lower() in MODELS]
        if not words or not models or words[0][0] not in "xXmM":
            continue
        values = dict(word.lower().split("=", 1) for word in words if "=" in word)
        fingers = int(values.get("ng", values.get("nf", "1")))
        found.append((words[0], models[0].lower(), metres(values["w"]) / fingers, metres(values["l"]), fingers))
    return found


def netlists():
    return [ROOT / f"build/{cell}.spice" for cell in CELLS] + sorted((ROOT / "netlist").glob("*.spice"))


def test_pcell_limits_are_read_from_the_kit():
    limits = pcell_limits()
    assert limits["sg13_hv_nmos"]["minL"] == pytest.approx(0.45e-6)
    assert limits["sg13_hv_pmos"]["minL"] == pytest.approx(0.40e-6)
    assert limits["sg13_hv_nmos"]["minW"] == pytest.approx(0.30e-6)
    assert limits["sg13_hv_pmos"]["maxNG"] == 100


def test_device_lines_are_read():
    text = "XM1 d g s b sg13_hv_nmos w=12u l=5u ng=40 m=1\nXC1 a b cap_cmim w=1u l=1u\nXM2 d g s b sg13_hv_pmos w=0.3u l=0.4u\n"
    assert devices(text) == [("XM1", "sg13_hv_nmos", pytest.approx(0.3e-6), pytest.approx(5e-6), 40),
                             ("XM2", "sg13_hv_pmos", pytest.approx(0.3e-6), pytest.approx(0.4e-6), 1)]
    with pytest.raises(ValueError):
        devices("XM1 d g s b sg13_hv_nmos w=twelve l=5u")


def outside(device, limits):
    name, model, width, length, fingers = device
    bound = limits[model]
    faults = []
    if not bound["minW"] * (1 - 1e-6) <= width <= bound["maxW"] * (1 + 1e-6):
        faults.append(f"finger width {width * 1e6:.3g} um")
    if not bound["minL"] * (1 - 1e-6) <= length <= bound["maxL"] * (1 + 1e-6):
        faults.append(f"L {length * 1e6:.3g} um")
    if not 1 <= fingers <= bound["maxNG"]:
        faults.append(f"{fingers} fingers")
    return faults


def test_outside_catches_each_limit():
    limits = pcell_limits()
    assert outside(("XM", "sg13_hv_nmos", 0.3e-6, 0.45e-6, 100), limits) == []
    assert outside(("XM", "sg13_hv_nmos", 0.2e-6, 5e-6, 40), limits) == ["finger width 0.2 um"]
    assert outside(("XM", "sg13_hv_nmos", 12e-6, 10e-6, 4), limits) == ["finger width 12 um"]
    assert outside(("XM", "sg13_hv_nmos", 1e-6, 0.4e-6, 1), limits) == ["L 0.4 um"]
    assert outside(("XM", "sg13_hv_pmos", 1e-6, 0.4e-6, 1), limits) == []
    assert outside(("XM", "sg13_hv_pmos", 1e-6, 20e-6, 101), limits) == ["L 20 um", "101 fingers"]


@pytest.mark.parametrize("path", netlists(), ids=lambda path: path.name)
def test_every_device_is_inside_the_kit_pcell_limits(path):
    assert path.is_file(), f"{path} is missing: run make"
    limits = pcell_limits()
    faults = [f"{device[0]}: {', '.join(outside(device, limits))}" for device in devices(path.read_text())
              if outside(device, limits)]
    assert faults == []
