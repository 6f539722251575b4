import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from . import raw

ROOT = Path(__file__).resolve().parents[1]
KIT = "ihp-sg13g2"
CODE_PINS = ["r0", "r1", "r2", "r3", "r4", "r5", "g0", "g1", "g2", "g3", "s0", "s1", "s2", "s3", "s4", "s5"]
RX_CODES = range(0, 64)
GAIN_CODES = range(0, 16)
OFFSET_CODES = range(-31, 32)

SOURCE_OHMS = "10meg"
SOURCE_FARADS = "1p"
LOAD_OHMS = 20e3
LOAD_FARADS = 2e-12
AC_INPUT = ("dc 0 ac 1", "dc 0", "dc 0")  # Iin1 to Iin3

_FAILURE = re.compile(r"(?im)^\s*(error|fatal)\b.*$|^.*(timestep too small|simulation\(s\) aborted|unable to open"
                      r"|could not find|undefined (parameter|subcircuit)|unknown subckt|no such command).*$")


class SimulationError(Exception):
    pass


class FallbackError(SimulationError):
    pass


class DeadError(SimulationError):
    pass


@dataclass(frozen=True)
class Codes:
    rx: int
    gain: int
    offset: int  # sign and magnitude, negative for s5 = 0

    def __post_init__(self):
        for name, value, codes in (("rx", self.rx, RX_CODES), ("gain", self.gain, GAIN_CODES),
                                   ("offset", self.offset, OFFSET_CODES)):
            if not isinstance(value, int) or value not in codes:
                raise ValueError(f"{name} code {value!r} is outside {codes.start}..{codes.stop - 1}")

    def pins(self):
        levels = {f"r{bit}": self.rx >> bit & 1 for bit in range(6)}
        levels |= {f"g{bit}": self.gain >> bit & 1 for bit in range(4)}
        levels |= {f"s{bit}": abs(self.offset) >> bit & 1 for bit in range(5)}
        levels["s5"] = int(self.offset > 0)
        return levels

    def __str__(self):
        return f"r{self.rx} g{self.gain} s{self.offset:+d}"

    @property
    def tag(self):
        return f"r{self.rx}_g{self.gain}_s{self.offset:+d}".replace("+", "p").replace("-", "m")


@dataclass
class Setup:
    header: Path
    includes: list
    folder: Path
    environ: dict = field(default_factory=dict)
    simulator: tuple = ("ngspice", "-b")
    source: tuple = (SOURCE_OHMS, SOURCE_FARADS)  # the driver's Norton resistance and capacitance
    warm: str = ""  # .nodeset lines for every node, from a power-up (warm_start)

    @classmethod
    def from_signoff(cls):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
        if missing:
            raise SimulationError(f"{', '.join(missing)} not set: the bench runs under the signoff tool")
        # The signoff tool's netlist holds the core, extracted from the drawn layout unless --schematic.
        root = Path.cwd()
        includes = [Path(os.environ["SIGNOFF_NETLIST"]), root / "netlist/medtrimfilter.spice"]
        setup = cls(Path(os.environ["SIGNOFF_HEADER"]), includes, Path(os.environ["SIGNOFF_DIR"]))
        setup.check()
        return setup

    def core_source(self):
        """The comment line above the core's .subckt in the included netlists, which says where it came from."""
        for path in self.includes:
            lines = Path(path).read_text(errors="replace").splitlines()
            for index, line in enumerate(lines):
                if line.lower().startswith(".subckt core "):
                    notes = [text.lstrip("* ") for text in lines[max(0, index - 3):index] if text.startswith("*")]
                    notes = [text for text in notes if text.lower() != "core"]  # the signoff tool's name line
                    return f"{Path(path).name}: {notes[-1] if notes else 'no comment'}"
        return "no core subcircuit in the included netlists"

    def check(self):
        for path in [self.header, *self.includes]:
            if not Path(path).is_file():
                raise SimulationError(f"missing input file {path}")
        self.folder.mkdir(parents=True, exist_ok=True)
        if not os.environ.get("SPICE_USERINIT_DIR") and not (self.folder / ".spiceinit").is_file():
            raise SimulationError(f"no .spiceinit in {self.folder} and SPICE_USERINIT_DIR not set")


def kit_header(process, vdd, temp, res="typ", cap="typ", hbt="typ", seed=None):
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT, "libs.tech/ngspice/models")
    end = "_mismatch" if seed else ""
    diode = process if process in ("ss", "ff") else "tt"
    lines = [f".lib {models}/cornerMOSlv.lib mos_{process}{end}", f".lib {models}/cornerMOShv.lib mos_{process}{end}",
             f".lib {models}/cornerRES.lib res_{res}{end}", f".lib {models}/cornerCAP.lib cap_{cap}{end}",
             f".lib {models}/cornerHBT.lib hbt_{hbt}{end}", f".lib {models}/cornerDIO.lib dio_{diode}",
             f".include {models}/sg13g2_bondpad.lib",
             f".option seed={seed or 1}", f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def run_folder(folder):
    """A run folder with the kit's start-up file, for runs outside the signoff tool."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    kit_init = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT, "libs.tech/ngspice/.spiceinit")
    if not kit_init.is_file():
        raise SimulationError(f"the kit's ngspice start-up file {kit_init} is missing")
    text = kit_init.read_text()
    (folder / ".spiceinit").write_text(text.rstrip("\n") + "\nset num_threads=1\n")
    return folder


# BENCH ENVIRONMENT
# The source, load and reference resistors carry noisy=0 in every deck, so every run of a bench has the
# same netlist (and so the same mismatch draw) and the noise bench reads the filter's own noise.
def environment(codes, inputs=AC_INPUT, source=(SOURCE_OHMS, SOURCE_FARADS), power_up=None):
    levels = codes.pins()
    if power_up:
        ramp, delay = power_up
        up = f"pwl(0 0 {ramp:g} {{vdd}})"
        supplies = [f"Vdd vdd 0 {up}", f"Vmid mid 0 pwl(0 0 {ramp:g} {{vdd/2}})", f"Vrefsup refsup 0 {up}"]
        reference = f"Iref refsup ref pwl(0 0 {ramp + delay:g} 0 {ramp + delay + 1e-6:g} 1u)"
    else:
        up = "{vdd}"
        supplies = ["Vdd vdd 0 {vdd}", "Vmid mid 0 {vdd/2}", "Vrefsup refsup 0 {vdd}"]
        reference = "Iref refsup ref 1u"
    lines = [
        "* SUPPLIES",
        *supplies,
        "",
        "* INPUT, NORTON SOURCE",
        *(f"Iin{index} mid in {text}" for index, text in enumerate(inputs, 1)),
        f"Rsource in mid {source[0]} noisy=0",
        f"Csource in mid {source[1]}",
        "",
        "* LOAD, NEXT STAGE INPUT",
        "Vout out load 0",
        f"Rload load mid {LOAD_OHMS:g} noisy=0",
        f"Cload load mid {LOAD_FARADS:g}",
        "",
        "* REFERENCE CURRENT",
        reference,
        "Rref ref 0 10meg noisy=0",
        "Cref ref 0 1p",
        "",
        "* CODE PINS",
        *(f"V{pin} {pin}_drive 0 {up if levels[pin] else '{0}'}\nR{pin} {pin}_drive {pin}_pin 1k"
          for pin in CODE_PINS),
        "",
        "xdut vdd 0 ref in out " + " ".join(f"{pin}_pin" for pin in CODE_PINS) + " medtrimfilter",
        ".option method=gear reltol=1e-4",
    ]
    return "\n".join(lines) + "\n"


# OPERATING POINT
# Newton alone missed the operating point at some cold corners and codes, and ngspice's transient-op
# fallback then stopped with the quiet tap's 100 us filter still empty and the bias dead. The nodeset
# puts vag, vagq and the two loop nodes at the divider tap. Where that is not enough, the filter is powered
# up as on the tester, and the node voltages at the end of that transient seed every later run in the
# folder (a nodeset only starts Newton, so each run still solves its own operating point). A run that still
# needed the fallback is refused, and the operating point at every code set is checked in a run of its own,
# because ngspice runs an .op written beside an .ac after it and from its state.
NODESET = ".nodeset v(xdut.vag)={10/23*vdd} v(xdut.vagq)={10/23*vdd} v(xdut.m)={10/23*vdd} v(in)={10/23*vdd}"
FALLBACK = "Transient op started"
VAG_ALIVE = (0.40, 0.47)   # of vdd
VAGQ_ALIVE = 0.02          # V from vag
SUPPLY_ALIVE = 2.5e-6      # A from vdd, under the 4.1 uA of a live point at Rx code 0 and slow_cold
WARM_RAMP = 10e-6          # s, vdd ramp of the warm start
WARM_IREF_DELAY = 50e-6    # s
WARM_STOP = 1e-3           # s, past the slowest start-up at the corners


def deck(setup, codes, analysis, inputs=AC_INPUT, title="medtrimfilter bench", power_up=None):
    includes = [setup.header, *setup.includes]
    start = [] if power_up else [setup.warm or NODESET, ""]
    lines = [f"* {title} at {codes}", f"* core from {setup.core_source()}",
             *(f'.include "{Path(path).resolve()}"' for path in includes), "",
             environment(codes, inputs, setup.source, power_up), *start, analysis.strip(), ".end"]
    return "\n".join(lines) + "\n"


def warm_start(setup, codes):
    """Power the filter up at the codes and keep its node voltages at the end as the folder's nodeset."""
    name = f"warm_{codes.tag}"
    analysis = f".tran 1u {WARM_STOP:g} {WARM_STOP - 10e-6:g} 1u uic"
    text = deck(setup, codes, analysis, title="power-up for a warm start", power_up=(WARM_RAMP, WARM_IREF_DELAY))
    wave = plot(simulate(setup, name, text), "tran", name)
    nodes = [vector for vector in wave.names if vector.startswith("v(xdut.") and "#" not in vector]
    if not nodes:
        raise SimulationError(f"ngspice run {name} saved no node of the filter")
    setup.warm = "\n".join(f".nodeset {vector}={wave[vector][-1].real:.6g}" for vector in [*nodes, "v(in)"])


def operating_point(setup, codes, name):
    analysis = ".save v(vdd) v(xdut.vag) v(xdut.vagq) i(vdd)\n.op"
    point = plot(simulate(setup, name, deck(setup, codes, analysis, title="operating point")), "operating point", name)
    vdd, vag, vagq = (point[vector][0].real for vector in ("v(vdd)", "v(xdut.vag)", "v(xdut.vagq)"))
    supply = -point["i(vdd)"][0].real
    if not VAG_ALIVE[0] <= vag / vdd <= VAG_ALIVE[1] or abs(vagq - vag) > VAGQ_ALIVE or supply < SUPPLY_ALIVE:
        raise DeadError(f"ngspice run {name} settled on a dead operating point: vag {vag / vdd:.4f} vdd, "
                        f"vagq - vag {(vagq - vag) * 1e3:.1f} mV, supply {supply * 1e6:.2f} uA")
    return point


def check_operating_point(setup, codes):
    """The operating point at the codes; codes with the bias distributor or the conveyors dead are refused."""
    name = f"op_{codes.tag}"
    try:
        return operating_point(setup, codes, name)
    except (FallbackError, DeadError):
        if setup.warm:
            raise
    warm_start(setup, codes)
    return operating_point(setup, codes, f"{name}_warm")


def simulate(setup, name, text):
    """Run one deck in the run folder and return its plots; any sign of a failed run raises."""
    folder = Path(setup.folder).resolve()
    deck_path, raw_path, log_path = folder / f"{name}.sp", folder / f"{name}.raw", folder / f"{name}.log"
    deck_path.write_text(text)
    raw_path.unlink(missing_ok=True)
    environ = os.environ | {"PDK": KIT, "OMP_NUM_THREADS": "1"} | setup.environ
    if shutil.which(setup.simulator[0], path=environ.get("PATH")) is None:
        raise SimulationError(f"simulator {setup.simulator[0]} not found")
    with open(log_path, "w") as log:
        done = subprocess.run([*setup.simulator, "-r", str(raw_path), str(deck_path)], cwd=folder, env=environ,
                              stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT)
    text = log_path.read_text(errors="replace")
    failures = [match.group(0).strip() for match in _FAILURE.finditer(text)]
    if done.returncode != 0 or failures:
        reason = failures[0] if failures else f"exit code {done.returncode}"
        raise SimulationError(f"ngspice failed in {name}: {reason[:160]}; see {log_path}")
    try:
        plots = raw.read(raw_path)
    except raw.RawError as error:
        raise SimulationError(f"ngspice run {name}: {error}; see {log_path}") from None
    if FALLBACK in text:
        raise FallbackError(f"ngspice run {name} found no operating point by Newton and used its "
                              f"transient-op fallback; see {log_path}")
    return plots


def plot(plots, prefix, name):
    for candidate in plots:
        if candidate.name.lower().startswith(prefix.lower()):
            return candidate
    found = ", ".join(repr(candidate.name) for candidate in plots)
    raise SimulationError(f"ngspice run {name} wrote no '{prefix}' plot (it wrote {found})")
