import json
import math
from dataclasses import asdict, dataclass, fields
from pathlib import Path

RX_CODE_COUNT = 64
GAIN_CODE_COUNT = 16
OFFSET_CODE_COUNT = 63  # -31 to +31, sign and magnitude


class ModelError(Exception):
    pass


@dataclass
class Parameters:
    generated: str              # the run that made the set
    corner: str
    temperature_c: float
    vdd_volt: float

    # PASSIVES AND BENCH
    c1_farad: float
    c2_farad: float
    lead_ohm: float             # rppd in series with C2 at node M
    source_ohm: float           # Norton driver at N
    source_farad: float

    # BIAS DISTRIBUTOR AND RX DAC
    vag_volt: float
    vagq_volt: float
    vag_ohm: float              # driver output impedance, R + jwL
    vag_henry: float
    vagq_ohm: float             # quiet tap impedance, R parallel C
    vagq_farad: float
    vag_follow: float           # vag over vagq, the driver's follower loop, one pole
    vag_follow_pole_hz: float
    loop_bias_a_amp: list       # Ib of conveyor A against the Rx code
    loop_bias_b_amp: list

    # CONVEYORS IN THE CORE, AGAINST THE LOOP BIAS
    bias_points_amp: list
    rx_a_ohm: list
    rx_b_ohm: list
    mirror_a: list              # Z-mirror DC gain Iz/Ix
    mirror_b: list
    mirror_pole_a_hz: list      # one pole, from the phase at 50 kHz
    mirror_pole_b_hz: list
    copy_gain: list             # output copy of A's X current at gain code 8
    copy_pole_hz: list
    node_n_farad: list          # N with X of A and Z of B, beyond 1/Rx_A
    node_m_farad: list          # M with Z of A and Y of B
    node_m_siemens: list
    coupling_n_farad: list      # current out of Y of A into vagq for a volt at N, and at M
    coupling_n_siemens: list
    coupling_m_farad: list
    coupling_m_siemens: list
    dc_n_amp: list              # DC currents out of the held core at N, M and iout
    dc_m_amp: list
    dc_out_amp: list

    # GAIN AND OFFSET DACS
    gain_reference_amp: float   # loop bias of the gain code runs
    gain_k: list                # output copy ratio against the gain code
    offset_dac_amp: list        # current into iout against the offset code, -31 to +31

    # MISMATCH, ONE SIGMA (None where no mismatch run was made)
    mismatch_samples: int = None
    mismatch_seed: int = None
    sigma_rx_a: float = None        # of ln Rx
    sigma_rx_b: float = None
    sigma_mirror_a: float = None    # of ln of the Z-mirror gain
    sigma_mirror_b: float = None
    sigma_copy: float = None        # of ln k
    sigma_bias: float = None        # of ln (Ib of A / Ib of B)
    sigma_capacitor: float = None   # of ln (C1 / C2)
    sigma_offset_amp: float = None  # untrimmed output offset
    mean_offset_amp: float = None

    # NOISE AT THE TRIMMED CODES (None where no noise run was made)
    noise_codes: list = None        # rx, gain, offset
    noise_frequency_hz: list = None
    noise_xa_amp2: list = None      # port densities of conveyor A (X, Z, Y) and the output copy, per hertz,
    noise_za_amp2: list = None      # and of the sums of each pair
    noise_out_amp2: list = None
    noise_ya_amp2: list = None
    noise_xz_amp2: list = None
    noise_xo_amp2: list = None
    noise_zo_amp2: list = None
    noise_xy_amp2: list = None
    noise_zy_amp2: list = None
    noise_oy_amp2: list = None
    noise_zb_amp2: list = None      # Z and Y of conveyor B, and their sum
    noise_yb_amp2: list = None
    noise_bb_amp2: list = None
    noise_offset_dac_amp2: list = None
    noise_vag_volt2: list = None
    noise_vagq_volt2: list = None

    def __post_init__(self):
        self.check()

    # CHECKS
    def check(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if item.name in ("generated", "corner"):
                if not isinstance(value, str) or not value:
                    raise ModelError(f"parameter {item.name} must be a non-empty string, not {value!r}")
            elif value is None:
                if item.default is not None:
                    raise ModelError(f"parameter {item.name} is missing")
            elif item.type is list:
                if not isinstance(value, list) or not value:
                    raise ModelError(f"parameter {item.name} must be a non-empty list of numbers")
                if item.name != "noise_codes" and not all(_number(entry) for entry in value):
                    raise ModelError(f"parameter {item.name} holds an entry that is not a finite number")
            elif item.type is int:
                if isinstance(value, bool) or not isinstance(value, int):
                    raise ModelError(f"parameter {item.name} must be an integer, not {value!r}")
            elif not _number(value):
                raise ModelError(f"parameter {item.name} must be a finite number, not {value!r}")

        lengths = {"loop_bias_a_amp": RX_CODE_COUNT, "loop_bias_b_amp": RX_CODE_COUNT,
                   "gain_k": GAIN_CODE_COUNT, "offset_dac_amp": OFFSET_CODE_COUNT}
        for name, length in lengths.items():
            if len(getattr(self, name)) != length:
                raise ModelError(f"parameter {name} has {len(getattr(self, name))} entries, not {length}")
        points = len(self.bias_points_amp)
        for name in _PER_POINT:
            if len(getattr(self, name)) != points:
                raise ModelError(f"parameter {name} has {len(getattr(self, name))} entries for "
                                 f"{points} loop bias points")
        if points < 2 or any(b <= a for a, b in zip(self.bias_points_amp, self.bias_points_amp[1:])):
            raise ModelError("the loop bias points must be at least two, rising")

        positive = ["c1_farad", "c2_farad", "lead_ohm", "source_ohm", "vdd_volt", "gain_reference_amp", "vagq_ohm",
                    "vag_follow", "vag_follow_pole_hz",
                    "loop_bias_a_amp", "loop_bias_b_amp", "bias_points_amp", "rx_a_ohm", "rx_b_ohm", "mirror_a",
                    "mirror_b", "mirror_pole_a_hz", "mirror_pole_b_hz", "copy_gain", "copy_pole_hz", "gain_k"]
        for name in positive:
            value = getattr(self, name)
            if any(entry <= 0 for entry in (value if isinstance(value, list) else [value])):
                raise ModelError(f"parameter {name} must be positive")

        for group, names in (("mismatch", MISMATCH), ("noise", ["noise_codes", "noise_frequency_hz", *_NOISE_SPECTRA])):
            given = [getattr(self, name) is not None for name in names]
            if any(given) and not all(given):
                missing = [name for name, present in zip(names, given) if not present]
                raise ModelError(f"the {group} parameters are incomplete: {', '.join(missing)} missing")
        if self.noise_frequency_hz is not None:
            count = len(self.noise_frequency_hz)
            for name in _NOISE_SPECTRA:
                value = getattr(self, name)
                if value is None or len(value) != count:
                    raise ModelError(f"noise spectrum {name} is missing or does not match the frequencies")

    # FILES
    @classmethod
    def read(cls, path):
        path = Path(path)
        try:
            table = json.loads(path.read_text())
        except OSError as error:
            raise ModelError(f"cannot read model parameters {path}: {error}") from None
        except json.JSONDecodeError as error:
            raise ModelError(f"model parameters {path} are not JSON: {error}") from None
        if not isinstance(table, dict):
            raise ModelError(f"model parameters {path} hold no table of parameters")
        names = [item.name for item in fields(cls)]
        unknown = sorted(set(table) - set(names))
        missing = [name for name in names if name not in table]
        if unknown or missing:
            raise ModelError(f"model parameters {path}: " + "; ".join(
                part for part in (f"unknown {', '.join(unknown)}" if unknown else "",
                                  f"missing {', '.join(missing)}" if missing else "") if part))
        try:
            return cls(**table)
        except ModelError as error:
            raise ModelError(f"model parameters {path}: {error}") from None

    def write(self, path):
        self.check()
        Path(path).write_text(json.dumps(asdict(self), indent=1) + "\n")


_PER_POINT = ["rx_a_ohm", "rx_b_ohm", "mirror_a", "mirror_b", "mirror_pole_a_hz", "mirror_pole_b_hz", "copy_gain",
              "copy_pole_hz", "node_n_farad", "node_m_farad", "node_m_siemens", "coupling_n_farad", "coupling_n_siemens",
              "coupling_m_farad", "coupling_m_siemens", "dc_n_amp", "dc_m_amp", "dc_out_amp"]
_NOISE_SPECTRA = ["noise_xa_amp2", "noise_za_amp2", "noise_out_amp2", "noise_ya_amp2", "noise_xz_amp2",
                  "noise_xo_amp2", "noise_zo_amp2", "noise_xy_amp2", "noise_zy_amp2", "noise_oy_amp2", "noise_zb_amp2",
                  "noise_yb_amp2", "noise_bb_amp2", "noise_offset_dac_amp2", "noise_vag_volt2", "noise_vagq_volt2"]
MISMATCH = ["mismatch_samples", "mismatch_seed", "sigma_rx_a", "sigma_rx_b", "sigma_mirror_a", "sigma_mirror_b",
            "sigma_copy", "sigma_bias", "sigma_capacitor", "sigma_offset_amp", "mean_offset_amp"]


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
