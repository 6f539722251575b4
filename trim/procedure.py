import math
from dataclasses import dataclass, field

from .measure import MeasureError
from .raw import RawError
from .testbench import GAIN_CODES, OFFSET_CODES, RX_CODES, Codes, SimulationError

TARGET_HZ = 50e3
START = Codes(22, 8, 0)
ALPHA_GUESS = 0.55       # f0 against loop bias, before the fit
GAIN_STEP_GUESS = 0.013  # share of the gain one step, before the fit
OFFSET_LSB_NA = 2.0
LEVER = 2                # least distance between the two fit codes


class TrimError(Exception):
    pass


class MeasurementError(TrimError):
    pass


class OutOfRange(TrimError):
    def __init__(self, message, code):
        super().__init__(message)
        self.code = code


@dataclass(frozen=True)
class Response:
    f0: float  # Hz
    q: float
    gain_db: float


@dataclass
class Result:
    codes: Codes
    offset_untrimmed_na: float
    misses: list = field(default_factory=list)
    search: "Search" = None


class Search:
    """The tester seen through a cache, so a code measured twice is simulated once, and every value is checked."""

    def __init__(self, tester, progress=None):
        self.tester = tester
        self.progress = progress or (lambda text: None)
        self.responses, self.offsets = {}, {}

    def response(self, codes):
        if codes not in self.responses:
            found = self._ask(self.tester.response, codes)
            try:
                values = (found.f0, found.q, found.gain_db)
            except AttributeError:
                raise MeasurementError(f"the tester returned {found!r} for the AC response at {codes}") from None
            if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values) or found.f0 <= 0:
                raise MeasurementError(f"the tester measured f0 {values[0]!r} Hz, Q {values[1]!r}, "
                                       f"gain {values[2]!r} dB at {codes}, which is not a usable response")
            self.responses[codes] = Response(*map(float, values))
            self.progress(f"ac {codes}: f0 {values[0] / 1e3:.4f} kHz, q {values[1]:.4f}, gain {values[2]:+.4f} dB")
        return self.responses[codes]

    @staticmethod
    def _ask(measure, codes):
        try:
            return measure(codes)
        except (SimulationError, MeasureError, RawError) as error:
            raise MeasurementError(f"at {codes}: {error}") from None

    def offset(self, codes):
        if codes not in self.offsets:
            value = self._ask(self.tester.offset, codes)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise MeasurementError(f"the tester measured a DC output current of {value!r} nA at {codes}")
            self.offsets[codes] = float(value)
            self.progress(f"dc {codes}: {value:+.4f} nA")
        return self.offsets[codes]


def _clamp(code, codes):
    return int(round(min(max(code, codes.start), codes.stop - 1)))


def _second(first, guess, below, codes):
    """The second fit code: the guess, or LEVER codes from the first towards the target if the guess is closer."""
    if abs(guess - first) < LEVER:
        guess = first + (LEVER if below else -LEVER)
    second = _clamp(guess, codes)
    if second == first:
        second = _clamp(first - LEVER if below else first + LEVER, codes)
    return second


def bracket(measure, code, codes, target, describe):
    """Step one code at a time from code until two adjacent codes bracket the target; keep the nearer.

    measure rises with the code. describe(code, value) words a measured point for the messages.
    """
    value = measure(code)
    if value == target:
        return code
    direction = 1 if value < target else -1
    while True:
        following = code + direction
        if following not in codes:
            end = "highest" if direction > 0 else "lowest"
            raise OutOfRange(f"the {end} code {code} gives {describe(code, value)}, so the target is out of reach", code)
        reading = measure(following)
        if (reading - target) * direction >= 0:
            return following if abs(reading - target) < abs(value - target) else code
        code, value = following, reading


def trim_rx(search, gain=START.gain, offset=START.offset):
    def f0(code):
        return search.response(Codes(code, gain, offset)).f0

    first = START.rx
    first_f0 = f0(first)
    guess = _clamp((20 + first) * math.exp(min(math.log(TARGET_HZ / first_f0) / ALPHA_GUESS, 5.0)) - 20, RX_CODES)
    second = _second(first, guess, first_f0 < TARGET_HZ, RX_CODES)
    second_f0 = f0(second)

    # FIT THE EXPONENT
    if (second_f0 - first_f0) * (second - first) <= 0:
        raise TrimError(f"f0 does not rise with the Rx code: {first_f0 / 1e3:.4f} kHz at code {first} "
                        f"and {second_f0 / 1e3:.4f} kHz at code {second}")
    alpha = math.log(second_f0 / first_f0) / math.log((20 + second) / (20 + first))
    predicted = (20 + first) * math.exp(min(math.log(TARGET_HZ / first_f0) / alpha, 5.0)) - 20
    search.progress(f"rx fit: alpha {alpha:.4f}, code {predicted:.2f} for {TARGET_HZ / 1e3:g} kHz")

    def describe(code, value):
        return f"f0 {value / 1e3:.4f} kHz, {'below' if value < TARGET_HZ else 'above'} {TARGET_HZ / 1e3:g} kHz"

    try:
        return bracket(f0, _clamp(predicted, RX_CODES), RX_CODES, TARGET_HZ, describe)
    except OutOfRange as miss:
        raise OutOfRange(f"Rx trim: {miss}", miss.code) from None


def trim_gain(search, rx, offset=START.offset):
    def gain(code):
        return search.response(Codes(rx, code, offset)).gain_db

    first = START.gain
    first_gain = gain(first)
    guess = _clamp(first + (10 ** (-first_gain / 20) - 1) / GAIN_STEP_GUESS, GAIN_CODES)
    second = _second(first, guess, first_gain < 0, GAIN_CODES)
    second_gain = gain(second)

    # FIT THE LINEAR GAIN LAW
    ratio = (10 ** (second_gain / 20) - 10 ** (first_gain / 20)) / (second - first)
    if ratio <= 0:
        raise TrimError(f"the gain does not rise with the gain code: {first_gain:+.4f} dB at code {first} "
                        f"and {second_gain:+.4f} dB at code {second}")
    predicted = first + (1 - 10 ** (first_gain / 20)) / ratio
    search.progress(f"gain fit: {ratio * 100:.3f} % a step, code {predicted:.2f} for 0 dB")

    def describe(code, value):
        return f"a gain of {value:+.4f} dB, {'below' if value < 0 else 'above'} 0 dB"

    try:
        return bracket(gain, _clamp(predicted, GAIN_CODES), GAIN_CODES, 0.0, describe)
    except OutOfRange as miss:
        raise OutOfRange(f"gain trim: {miss}", miss.code) from None


def trim_offset(search, rx, gain):
    def current(code):
        return search.offset(Codes(rx, gain, code))

    untrimmed = current(0)
    predicted = _clamp(-untrimmed / OFFSET_LSB_NA, OFFSET_CODES)

    # A dead DAC would otherwise be walked through all 31 codes, so its first step is checked.
    if untrimmed != 0:
        probe = predicted or (1 if untrimmed < 0 else -1)
        moved = current(probe)
        if (moved - untrimmed) / probe < OFFSET_LSB_NA / 4:
            raise TrimError(f"the offset code does not move the output current: {untrimmed:+.4f} nA at code 0 "
                            f"and {moved:+.4f} nA at code {probe}")

    def describe(code, value):
        return f"{value:+.4f} nA at the output"

    try:
        return bracket(current, predicted, OFFSET_CODES, 0.0, describe)
    except OutOfRange as miss:
        raise OutOfRange(f"offset trim: {miss}", miss.code) from None


def trim(tester, strict=True, progress=None):
    """Rx, then gain, then offset. Unless strict, a code that cannot reach its target stays at the nearest end."""
    search = Search(tester, progress)
    misses = []

    def step(function, *arguments):
        try:
            return function(search, *arguments)
        except OutOfRange as miss:
            if strict:
                raise
            misses.append(str(miss))
            return miss.code

    rx = step(trim_rx)
    gain = step(trim_gain, rx)
    offset = step(trim_offset, rx, gain)
    return Result(Codes(rx, gain, offset), search.offset(Codes(rx, gain, 0)), misses, search)
