import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from trim import raw
from trim.testbench import KIT, VAG_ALIVE, VAGQ_ALIVE

from .filter import Held
from .parameters import ModelError

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "bench"
SWEEP_STEP = 2e-3              # V, N or M stepped by +-1 mV
LAG_HZ = 50e3                  # the conveyor decks' upper AC point
BIAS_SWEEP = (0.1e-6, 1.6e-6, 0.25e-6)  # A, ibdac sink from, to, step: the Rx code range at every corner
CONVEYOR_POINTS = 4
ANALOG_GROUND = 10 / 23        # of vdd, the divider tap
FAILURE = re.compile(r"(?im)^\s*(error|fatal)\b.*$|^.*(timestep too small|simulation\(s\) aborted|unable to open"
                     r"|could not find|undefined (parameter|subcircuit)|unknown subckt|no such (command|vector)"
                     r"|not available or has zero length|no writable vector).*$")


# HEADERS
def header_at(text, temperature=None, seed=None):
    """The corner's header at another temperature, or with the kit's mismatch libraries and a fixed seed."""
    if temperature is not None:
        text, count = re.subn(r"(?im)^\.temp\s+\S+\s*$", f".temp {temperature:g}", text)
        if count != 1:
            raise ModelError(f"the corner's header has {count} .temp lines, not one")
    if seed is not None:
        def mismatch(match):
            section = match.group(2)
            return match.group(0) if section.endswith("_mismatch") else f"{match.group(1)}{section}_mismatch"
        text, count = re.subn(r"(?im)^(\.lib\s+\S+\s+)((?:mos|res|cap|hbt)_\w+)", mismatch, text)
        if count == 0:
            raise ModelError("the corner's header names no MOS, resistor or capacitor library")
        text, count = re.subn(r"(?im)\bseed\s*=\s*\d+", f"seed={seed}", text)
        if count == 0:
            text += f".option seed={seed}\n"
    return text


def passive_devices(top):
    """The top level's cap_cmim and rppd lines as a subcircuit passives (iin mc m vss): C1, C2 and the lead."""
    text = Path(top).read_text()
    body = re.search(r"(?ims)^\.subckt\s+medtrimfilter\b.*?$(.*?)^\.ends", text)
    if not body:
        raise ModelError(f"{top} holds no subcircuit medtrimfilter")
    devices, groups = [], {"c1": 0, "c2": 0, "lead": 0}
    for line in body.group(1).splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        model = next((word for word in words[1:] if "=" not in word and word.lower() in ("cap_cmim", "rppd")), None)
        if model is None:
            continue
        nodes = words[1:words.index(model)]
        if model == "cap_cmim" and nodes == ["iin", "vss"]:
            groups["c1"] += 1
        elif model == "cap_cmim" and nodes == ["mc", "vss"]:
            groups["c2"] += 1
        elif model == "rppd" and sorted(nodes[:2]) == ["m", "mc"]:
            groups["lead"] += 1
        else:
            raise ModelError(f"{top}: {model} on {' '.join(nodes)} is neither C1, C2 nor the lead")
        devices.append(line.strip())
    if not groups["c1"] or not groups["c2"] or groups["lead"] != 1:
        raise ModelError(f"{top} must hold C1 (iin to vss), C2 (mc to vss) and one lead resistor (m to mc); "
                         f"found {groups['c1']}, {groups['c2']} and {groups['lead']}")
    return ".subckt passives iin mc m vss\n" + "\n".join(devices) + "\n.ends passives\n"


# RUNS
class Blocks:
    """Runs the model's block decks in a folder of their own under the bench's run folder."""

    def __init__(self, header, cells, top, folder, progress=None):
        for path in (header, cells, top):
            if not Path(path).is_file():
                raise ModelError(f"missing input file {path}")
        self.header = Path(header).read_text()
        self.cells = Path(cells).resolve()
        self.passives = passive_devices(top)
        self.folder = Path(folder).resolve()
        self.progress = progress or (lambda text: None)
        self.folders = {}   # (deck, tag) to the folder of its last run

    def run(self, tag, deck, parameters, extra="", temperature=None, seed=None):
        """Run bench/<deck>.sp with the header, the cells and the parameters ahead of it; returns its folder."""
        source = DECKS / f"{deck}.sp"
        if not source.is_file():
            raise ModelError(f"missing block deck {source}")
        title, body = source.read_text().split("\n", 1)
        folder = self.folder / f"{deck}_{tag}"
        folder.mkdir(parents=True, exist_ok=True)
        if not os.environ.get("SPICE_USERINIT_DIR"):
            init = self.folder / ".spiceinit"
            if not init.is_file():
                raise ModelError(f"no .spiceinit in {self.folder} and SPICE_USERINIT_DIR not set")
            shutil.copy(init, folder / ".spiceinit")
        for stale in folder.glob("*.raw"):
            stale.unlink()
        (folder / f"{deck}.header.spice").write_text(header_at(self.header, temperature, seed))
        values = "".join(f".param {name}={value:.10g}\n" for name, value in parameters.items())
        text = (f"{title}\n.include \"{folder / f'{deck}.header.spice'}\"\n.include \"{self.cells}\"\n"
                f"{values}{extra}{body}")
        (folder / f"{deck}.sp").write_text(text)

        if shutil.which("ngspice") is None:
            raise ModelError("ngspice not found")
        log_path = folder / f"{deck}.log"
        environ = os.environ | {"PDK": KIT, "OMP_NUM_THREADS": "1"}
        with open(log_path, "w") as log:
            done = subprocess.run(["ngspice", "-b", f"{deck}.sp"], cwd=folder, env=environ, stdin=subprocess.DEVNULL,
                                  stdout=log, stderr=subprocess.STDOUT)
        log_text = log_path.read_text(errors="replace")
        failures = [match.group(0).strip() for match in FAILURE.finditer(log_text)]
        if done.returncode != 0 or failures:
            reason = failures[0] if failures else f"exit code {done.returncode}"
            raise ModelError(f"ngspice failed in {deck} ({tag}): {reason[:160]}; see {log_path}")
        fallback = " after a transient-op fallback" if "Transient op started" in log_text else ""
        self.progress(f"{tag}: {deck} done{fallback}")
        self.folders[deck, tag] = folder
        return folder

    @staticmethod
    def plot(folder, name):
        try:
            return raw.read(Path(folder) / name)[0]
        except raw.RawError as error:
            raise ModelError(f"{error}") from None


def vector(plot, name):
    try:
        values = plot[name]
    except raw.RawError as error:
        raise ModelError(str(error)) from None
    if not np.all(np.isfinite(values)):
        raise ModelError(f"vector {name} of plot '{plot.name}' holds values that are not numbers")
    return values


def _lag_pole(value, frequency, what):
    lag = -math.atan2(value.imag, value.real)
    if not 0 < lag < math.pi / 2:
        raise ModelError(f"{what} shows a phase of {-math.degrees(lag):.3f} degrees at {frequency:g} Hz, "
                         "not a lag that one pole can fit")
    return frequency / math.tan(lag)


# BLOCK FIGURES
@dataclass
class Bias:
    sink_amp: np.ndarray        # ibdac sweep
    a_amp: np.ndarray           # iba and ibb against it
    b_amp: np.ndarray
    ibdac_volt: np.ndarray
    iref_rx_amp: float
    iref_ofs_amp: float
    vag_volt: float
    vagq_volt: float
    vag_ohm: float
    vag_henry: float
    vagq_ohm: float
    vagq_farad: float
    vag_follow: float
    vag_follow_pole_hz: float
    noise_frequency_hz: np.ndarray = None
    noise_vag_volt2: np.ndarray = None
    noise_vagq_volt2: np.ndarray = None

    def copies(self, ibdac):
        """iba and ibb for a given Rx DAC current."""
        if np.min(ibdac) < self.sink_amp[0] or np.max(ibdac) > self.sink_amp[-1]:
            raise ModelError(f"the Rx DAC gives {np.min(ibdac) * 1e9:.1f} to {np.max(ibdac) * 1e9:.1f} nA, outside "
                             f"the bias_dist sweep of {self.sink_amp[0] * 1e9:.0f} to {self.sink_amp[-1] * 1e9:.0f} nA")
        return np.interp(ibdac, self.sink_amp, self.a_amp), np.interp(ibdac, self.sink_amp, self.b_amp)


def bias(blocks, tag, temperature, noise_runs=True):
    low, high, step = BIAS_SWEEP
    parameters = {"ib_ref": (low + high) / 2, "ib_low": low, "ib_high": high, "ib_step": step,
                  "noise_runs": int(noise_runs)}
    vdd = blocks_vdd(blocks)
    seed = ""
    while True:
        folder = blocks.run(tag, "model_bias", parameters, extra=seed, temperature=temperature)
        sweep = blocks.plot(folder, "bias_dc.raw")
        order = np.argsort(sweep.scale.real)
        sink = sweep.scale.real[order]
        if sink.size < 4 or np.any(np.diff(sink) <= 0):
            raise ModelError(f"the bias_dist sweep in {folder} has {sink.size} points, not a sweep")
        alive(vector(sweep, "v(vag)").real, vector(sweep, "v(vagq)").real, vdd, f"the bias_dist sweep in {folder}")
        point = blocks.plot(folder, "bias_op.raw")
        try:
            alive(vector(point, "v(vag)").real, vector(point, "v(vagq)").real, vdd, f"the bias_dist AC runs in {folder}")
            break
        except ModelError:
            if seed:
                raise
        # Newton misses the op of the AC runs at some corners, and the transient-op fallback stops short of the
        # live point. The live sweep's node voltages at the middle of the sweep then seed a second run.
        seed = seed_nodes(sweep, sweep.scale.size // 2)
    ac = blocks.plot(folder, "bias_ac.raw")
    frequency, impedance = ac.scale.real, vector(ac, "v(vag)")
    quiet = blocks.plot(folder, "bias_acq.raw")
    tap = 1 / vector(quiet, "v(vagq)")[-1]
    follow = vector(quiet, "v(vag)") / vector(quiet, "v(vagq)")
    if not tap.real > 0:
        raise ModelError(f"the quiet tap in {folder} shows no positive conductance at {frequency[-1]:g} Hz")
    middle = sink.size // 2
    spectra = {}

    def swept(name):
        return vector(sweep, name).real[order]

    if noise_runs:
        vag_noise, vagq_noise = blocks.plot(folder, "bias_noise_vag.raw"), blocks.plot(folder, "bias_noise_vagq.raw")
        if vag_noise.scale.size != vagq_noise.scale.size or np.any(vag_noise.scale != vagq_noise.scale):
            raise ModelError(f"the vag and vagq noise runs in {folder} are not on one frequency grid")
        spectra = {"noise_frequency_hz": vag_noise.scale.real,
                   "noise_vag_volt2": vector(vag_noise, "onoise_spectrum").real ** 2,
                   "noise_vagq_volt2": vector(vagq_noise, "onoise_spectrum").real ** 2}
    return Bias(sink_amp=sink, a_amp=swept("i(vsa)"), b_amp=swept("i(vsb)"), ibdac_volt=swept("v(ibdac)"),
                iref_rx_amp=float(swept("i(vsrx)")[middle]), iref_ofs_amp=float(swept("i(vsofs)")[middle]),
                vag_volt=float(swept("v(vag)")[middle]), vagq_volt=float(swept("v(vagq)")[middle]),
                vag_ohm=float(impedance[0].real), vag_henry=float(impedance[-1].imag / (2 * math.pi * frequency[-1])),
                vagq_ohm=float(1 / tap.real), vagq_farad=float(tap.imag / (2 * math.pi * frequency[-1])),
                vag_follow=float(abs(follow[0])),
                vag_follow_pole_hz=_lag_pole(follow[-1], frequency[-1], "the vag driver from vagq to vag"), **spectra)


def seed_nodes(plot, index):
    """A .nodeset line with every named node of the plot at the given point; device-internal nodes are left out."""
    values = []
    for name in plot.names:
        match = re.fullmatch(r"v\(([a-z0-9_.]+)\)", name)
        if match and not match[1].startswith("n."):
            values.append(f"v({match[1]})={plot[name].real[index]:.6g}")
    if not values:
        raise ModelError("no node voltages to seed the bias_dist runs")
    return ".nodeset " + " ".join(values) + "\n"


def alive(vag, vagq, vdd, what):
    """The bias distributor's own check of life, as the tester's: vag at its tap and vagq beside it."""
    ratio = np.asarray(vag) / vdd
    if np.any(ratio < VAG_ALIVE[0]) or np.any(ratio > VAG_ALIVE[1]) or np.any(abs(np.asarray(vagq) - vag) > VAGQ_ALIVE):
        raise ModelError(f"{what} settled with the bias distributor dead: vag {np.min(ratio):.4f} to "
                         f"{np.max(ratio):.4f} of vdd, vagq - vag up to {np.max(abs(np.asarray(vagq) - vag)) * 1e3:.1f} mV")


def superpose(base, singles, count):
    """Code table from the code-0 value and the value with each bit alone."""
    table = []
    for code in range(count):
        table.append(base + sum(value - base for bit, value in enumerate(singles) if code >> bit & 1))
    return np.array(table)


def rx_dac(blocks, tag, temperature, iref, level):
    """Current that the Rx DAC sinks from ibdac against the code, and the superposition error at code 63."""
    folder = blocks.run(tag, "model_rx_dac", {"iref_amp": iref, "level": level}, temperature=temperature)
    current = {code: -float(vector(blocks.plot(folder, f"rx_dac{code}.raw"), "i(vout)")[0].real)
               for code in (0, 1, 2, 4, 8, 16, 32, 63)}
    if min(current.values()) <= 0:
        raise ModelError(f"the Rx DAC in {folder} sinks no current at some code")
    table = superpose(current[0], [current[1 << bit] for bit in range(6)], 64)
    return table, table[63] / current[63] - 1


def ofs_dac(blocks, tag, temperature, iref):
    """Current into iout against the offset code, -31 to +31, and the larger superposition error at 31."""
    folder = blocks.run(tag, "model_ofs_dac", {"iref_amp": iref}, temperature=temperature)
    tables, errors = {}, []
    for side, sign in (("sink", 0), ("source", 32)):
        current = {magnitude: float(vector(blocks.plot(folder, f"ofs_dac{sign + magnitude}.raw"), "i(vout)")[0].real)
                   for magnitude in (0, 1, 2, 4, 8, 16, 31)}
        tables[side] = superpose(current[0], [current[1 << bit] for bit in range(5)], 32)
        errors.append(abs(tables[side][31] - current[31]) / abs(current[31]))
    if not tables["sink"][31] < 0 < tables["source"][31]:
        raise ModelError(f"the offset DAC in {folder} does not sink at s5 low and source at s5 high")
    table = [tables["sink"][-code] for code in range(-31, 1)] + [tables["source"][code] for code in range(1, 32)]
    return np.array(table), max(errors)


def passives(blocks, tag, temperature, seed=None):
    """C1, C2 and the lead of every set in the deck."""
    folder = blocks.run(tag, "model_passives", {"level": ANALOG_GROUND * blocks_vdd(blocks)}, extra=blocks.passives,
                        temperature=temperature, seed=seed)
    plot = blocks.plot(folder, "passives.raw")
    omega = 2 * math.pi * plot.scale.real[-1]
    sets = sorted({int(name.split(".")[1][1:]) for name in plot.names if name.startswith("i(v.x")})
    c1, c2, lead = [], [], []
    for index in sets:
        c1.append(-vector(plot, f"i(v.x{index}.vc1)")[-1].imag / omega)
        c2.append(-vector(plot, f"i(v.x{index}.vc2)")[-1].imag / omega)
        lead.append(1 / vector(plot, f"i(v.x{index}.vlead)")[-1].real)
    if not sets or min(c1) <= 0 or min(c2) <= 0 or min(lead) <= 0:
        raise ModelError(f"the passives deck in {folder} gave no positive C1, C2 and lead")
    return np.array(c1), np.array(c2), np.array(lead)


def blocks_vdd(blocks):
    match = re.search(r"(?im)^\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$", blocks.header)
    if not match:
        raise ModelError("the corner's header sets no .param vdd")
    return float(match.group(1))


@dataclass
class Conveyors:
    points: list
    rx_a: list
    rx_b: list
    mirror_a: list
    mirror_b: list
    pole_a: list
    pole_b: list
    copy: list
    copy_pole: list
    node_n_farad: list
    node_m_farad: list
    node_m_siemens: list
    coupling_n_farad: list
    coupling_n_siemens: list
    coupling_m_farad: list
    coupling_m_siemens: list
    dc_n: list
    dc_m: list
    dc_out: list
    gain_k: np.ndarray = None
    gain_error: float = None


def conveyors(blocks, tag, temperature, points, reference, vag, vagq, gain_codes=True):
    """Conveyors A and B and the output copy in the core at each loop bias point, and the gain code law."""
    if len(points) != CONVEYOR_POINTS:
        raise ModelError(f"the conveyor deck takes {CONVEYOR_POINTS} loop bias points, not {len(points)}")
    parameters = {"vag_level": vag, "vagq_level": vagq, "ib_ref": reference, "gain_codes": int(gain_codes),
                  "n_low": vagq - SWEEP_STEP / 2, "n_high": vagq + SWEEP_STEP / 2}
    parameters |= {f"ib{index + 1}": value for index, value in enumerate(points)}
    folder = blocks.run(tag, "model_conveyor", parameters, temperature=temperature)
    found = {name: [] for name in ("rx_a", "rx_b", "mirror_a", "mirror_b", "pole_a", "pole_b", "copy", "copy_pole",
                                   "node_n_farad", "node_m_farad", "node_m_siemens", "coupling_n_farad",
                                   "coupling_n_siemens", "coupling_m_farad", "coupling_m_siemens", "dc_n", "dc_m", "dc_out")}
    held = blocks.plot(folder, "conveyor_dc.raw")
    if held.scale.size != CONVEYOR_POINTS:
        raise ModelError(f"the held DC sweep in {folder} has {held.scale.size} points, not {CONVEYOR_POINTS}")
    for index in range(CONVEYOR_POINTS):
        drive_n, drive_m = blocks.plot(folder, f"conveyor_a{index}.raw"), blocks.plot(folder, f"conveyor_b{index}.raw")
        frequency = drive_n.scale.real
        if frequency.size != 3 or abs(frequency[-1] - LAG_HZ) > 1:
            raise ModelError(f"the conveyor AC runs in {folder} are not at 1, 25.5 and 50 kHz")
        omega = 2 * math.pi * frequency[-1]

        # N DRIVEN, M HELD
        into_n, into_m, output = -vector(drive_n, "i(vn)"), -vector(drive_n, "i(vm)"), vector(drive_n, "i(vout)")
        rx_a = 1 / into_n[0].real
        mirror, copy = into_m * rx_a, -output * rx_a
        found["rx_a"].append(rx_a)
        found["node_n_farad"].append(into_n[-1].imag / omega)
        found["mirror_a"].append(abs(mirror[0]))
        found["pole_a"].append(_lag_pole(mirror[-1], frequency[-1], f"the Z mirror of A at {points[index] * 1e9:.0f} nA"))
        found["copy"].append(abs(copy[0]))
        found["copy_pole"].append(_lag_pole(copy[-1], frequency[-1], f"the output copy at {points[index] * 1e9:.0f} nA"))
        tap = vector(drive_n, "i(vvagq)")[-1]
        found["coupling_n_siemens"].append(tap.real)
        found["coupling_n_farad"].append(tap.imag / omega)

        # M DRIVEN, N HELD
        x_b, into_n, into_m = vector(drive_m, "i(vvag)"), -vector(drive_m, "i(vn)"), -vector(drive_m, "i(vm)")
        rx_b = 1 / x_b[0].real
        mirror = -into_n * rx_b
        found["rx_b"].append(rx_b)
        found["mirror_b"].append(abs(mirror[0]))
        found["pole_b"].append(_lag_pole(mirror[-1], frequency[-1], f"the Z mirror of B at {points[index] * 1e9:.0f} nA"))
        found["node_m_siemens"].append(into_m[-1].real)
        found["node_m_farad"].append(into_m[-1].imag / omega)
        tap = vector(drive_m, "i(vvagq)")[-1]
        found["coupling_m_siemens"].append(tap.real)
        found["coupling_m_farad"].append(tap.imag / omega)

        # HELD DC CURRENTS
        found["dc_n"].append(vector(held, "i(vn)")[index].real)
        found["dc_m"].append(vector(held, "i(vm)")[index].real)
        found["dc_out"].append(vector(held, "i(vout)")[index].real)

    if min(found["rx_a"]) <= 0 or min(found["rx_b"]) <= 0:
        raise ModelError(f"the conveyor deck in {folder} gave an Rx that is not positive")
    found = {name: [float(value) for value in values] for name, values in found.items()}
    if not gain_codes:
        return Conveyors(points=list(points), **found)

    # GAIN CODE LAW, FROM THE DC SLOPES
    ratio = {}
    for code in (0, 1, 2, 4, 8, 15):
        sweep = blocks.plot(folder, f"conveyor_gain{code}.raw")
        step = sweep.scale.real[-1] - sweep.scale.real[0]
        if not step > 0:
            raise ModelError(f"the gain code {code} sweep in {folder} does not step N")
        into_n = -(vector(sweep, "i(vn)")[-1] - vector(sweep, "i(vn)")[0]).real / step
        output = (vector(sweep, "i(vout)")[-1] - vector(sweep, "i(vout)")[0]).real / step
        ratio[code] = -output / into_n
    gain_k = superpose(ratio[0], [ratio[1 << bit] for bit in range(4)], 16)
    return Conveyors(points=list(points), **found, gain_k=gain_k, gain_error=gain_k[15] / ratio[15] - 1)


def noise(blocks, tag, temperature, parameters):
    """Port noise densities (per hertz) of conveyors A and B, the output copy and the offset DAC."""
    folder = blocks.run(tag, "model_noise", parameters, temperature=temperature)
    spectra, frequency = {}, None
    for port in ("xa", "za", "out", "ya", "xz", "xo", "zo", "xy", "zy", "oy", "zb", "yb", "bb", "ofs"):
        plot = blocks.plot(folder, f"noise_{port}.raw")
        if frequency is None:
            frequency = plot.scale.real
        elif plot.scale.size != frequency.size or np.any(plot.scale.real != frequency):
            raise ModelError(f"the noise runs in {folder} are not on one frequency grid")
        spectra[port] = vector(plot, "onoise_spectrum").real ** 2
    return frequency, spectra


def filter_nodeset(blocks, tag, parameters, codes):
    """.nodeset lines for the whole filter from the DC solutions of the block runs at the codes' loop bias.

    A nodeset only starts Newton, so the whole filter still solves its own operating point. It spares the
    transient power-up that the tester falls back to where Newton misses from the divider tap alone."""
    bias_current = math.sqrt(parameters.loop_bias_a_amp[codes.rx] * parameters.loop_bias_b_amp[codes.rx])
    values = {}

    def take(plot, index, prefix, into):
        for name in plot.names:
            match = re.fullmatch(rf"v\({re.escape(prefix)}\.([^#]+)\)", name)
            if match:
                values[f"v(xdut.{into}.{match[1]})"] = vector(plot, name)[index].real

    points = np.log(np.array(parameters.bias_points_amp) / bias_current)
    point = int(np.argmin(abs(points)))
    core = blocks.plot(blocks.folders["model_conveyor", tag], "conveyor_dc.raw")
    take(core, point, "xdut", "xcore")
    bias = blocks.plot(blocks.folders["model_bias", tag], "bias_dc.raw")
    sink = int(np.argmin(abs(bias.scale.real - bias_current)))
    take(bias, sink, "xbias", "xbias")
    take(blocks.plot(blocks.folders["model_rx_dac", tag], "rx_dac63.raw"), 0, "xdac", "xrx")
    take(blocks.plot(blocks.folders["model_ofs_dac", tag], "ofs_dac0.raw"), 0, "xdac", "xofs")
    for block, top, node in ((core, "iba", "xdut.iba"), (core, "ibb", "xdut.ibb"), (core, "n", "in"),
                             (core, "m", "xdut.m"), (bias, "ibdac", "xdut.ibdac"), (bias, "vag", "xdut.vag"),
                             (bias, "vagq", "xdut.vagq"), (bias, "ref", "ref")):
        values[f"v({node})"] = vector(block, f"v({top})")[point if block is core else sink].real
    return "\n".join(f".nodeset {name}={value:.6g}" for name, value in values.items())


@dataclass
class Mismatch:
    samples: int
    rx_a: np.ndarray
    rx_b: np.ndarray
    mirror_a: np.ndarray
    mirror_b: np.ndarray
    copy: np.ndarray
    bias: np.ndarray            # Ib of A over Ib of B
    offset_amp: np.ndarray


def mismatch(blocks, tag, temperature, seed, reference, vag, vagq, source_ohm):
    """Every sample's conveyors, output copy, loop bias copies and untrimmed output offset."""
    folder = blocks.run(tag, "model_mismatch", {"vag_level": vag, "vagq_level": vagq, "ib_ref": reference},
                        temperature=temperature, seed=seed)
    plot = blocks.plot(folder, "mismatch.raw")
    if plot.scale.size != 5:
        raise ModelError(f"the mismatch sweep in {folder} has {plot.scale.size} points, not 5")
    samples = sorted({int(name.split(".")[1][1:]) for name in plot.names if re.match(r"i\(v\.x\d+\.vn\)", name)})
    if len(samples) < 2:
        raise ModelError(f"the mismatch deck in {folder} holds {len(samples)} samples")
    half = SWEEP_STEP / 2
    found = {name: [] for name in ("rx_a", "rx_b", "mirror_a", "mirror_b", "copy", "bias", "offset_amp")}
    for index in samples:
        n, m, x_b, out = (vector(plot, f"i(v.x{index}.{name})").real for name in ("vn", "vm", "vvag", "vout"))
        into_nn, into_mn, out_n = -(n[1] - n[2]) / (2 * half), -(m[1] - m[2]) / (2 * half), (out[1] - out[2]) / (2 * half)
        into_nm, into_mm = -(n[3] - n[4]) / (2 * half), -(m[3] - m[4]) / (2 * half)
        rx_a, rx_b = 1 / into_nn, 2 * half / (x_b[3] - x_b[4])
        held = Held(dc_n=n[0], dc_m=m[0], dc_out=out[0], rx_a=rx_a, rx_b=rx_b, mirror_a=into_mn * rx_a,
                    mirror_b=-into_nm * rx_b, node_m_siemens=into_mm, copy=-out_n * rx_a)
        found["rx_a"].append(rx_a)
        found["rx_b"].append(rx_b)
        found["mirror_a"].append(held.mirror_a)
        found["mirror_b"].append(held.mirror_b)
        found["copy"].append(held.copy)
        found["offset_amp"].append(held.output(blocks_vdd(blocks) / 2 - vagq, source_ohm))

    folder = blocks.run(tag, "model_mismatch_bias", {"ib_ref": reference}, temperature=temperature, seed=seed)
    plot = blocks.plot(folder, "mismatch_bias.raw")
    for index in samples:
        alive(vector(plot, f"v(x{index}.vag)").real, vector(plot, f"v(x{index}.vagq)").real, blocks_vdd(blocks),
              f"mismatch sample {index} in {folder}")
        found["bias"].append(vector(plot, f"i(v.x{index}.vsa)")[0].real / vector(plot, f"i(v.x{index}.vsb)")[0].real)
    arrays = {name: np.array(values) for name, values in found.items()}
    for name in ("rx_a", "rx_b", "mirror_a", "mirror_b", "copy", "bias"):
        if np.any(arrays[name] <= 0):
            raise ModelError(f"a mismatch sample in {folder} gave a {name} that is not positive")
    return Mismatch(samples=len(samples), **arrays)

