import math
from dataclasses import dataclass

import numpy as np

from trim.measure import MeasureError, peak
from trim.procedure import Response

from .parameters import ModelError, Parameters

# The transistor AC sweep: 100 points a decade from 2 kHz up to 1 MHz.
SWEEP_HZ = 2e3 * 10 ** (np.arange(270) / 100)
REFERENCE_GAIN_CODE = 8  # the gain code of the loop bias runs


@dataclass(frozen=True)
class Draw:
    """One local mismatch draw: log deviations of each term, and the offset it adds."""

    rx_a: float = 0.0
    rx_b: float = 0.0
    mirror_a: float = 0.0
    mirror_b: float = 0.0
    copy: float = 0.0
    bias: float = 0.0       # Ib of A over Ib of B
    capacitor: float = 0.0  # C1 over C2
    offset_amp: float = 0.0


class Curve:
    """A block figure against the loop bias: a polynomial in ln Ib through the measured points."""

    def __init__(self, points, values, logarithmic=True):
        self.logarithmic = logarithmic
        x = np.log(np.asarray(points, dtype=float))
        y = np.asarray(values, dtype=float)
        if logarithmic:
            y = np.log(y)
        self.coefficients = [float(value) for value in np.polyfit(x, y, min(3, len(x) - 1))]

    def __call__(self, current):
        x, value = math.log(current), 0.0
        for coefficient in self.coefficients:
            value = value * x + coefficient
        return math.exp(value) if self.logarithmic else value


@dataclass(frozen=True)
class Loop:
    """The terms of the two-integrator loop at one set of codes."""

    rx_a: float
    rx_b: float
    mirror_a: float
    mirror_b: float
    pole_a: float
    pole_b: float
    copy: float
    copy_pole: float
    node_n_farad: float
    node_m_farad: float
    node_m_siemens: float
    coupling_n_farad: float
    coupling_n_siemens: float
    coupling_m_farad: float
    coupling_m_siemens: float
    c1: float
    c2: float
    bias_a: float
    bias_b: float

    def h_a(self, s):
        return self.mirror_a / (1 + s / (2 * math.pi * self.pole_a))

    def h_b(self, s):
        return self.mirror_b / (1 + s / (2 * math.pi * self.pole_b))

    def output_copy(self, s):
        return self.copy / (1 + s / (2 * math.pi * self.copy_pole))


class Filter:
    def __init__(self, parameters, draw=None):
        if not isinstance(parameters, Parameters):
            raise ModelError(f"the filter model takes Parameters, not {type(parameters).__name__}")
        self.p = parameters
        self.draw = draw or Draw()
        p = parameters
        points = p.bias_points_amp
        self.curves = {
            "rx_a": Curve(points, p.rx_a_ohm), "rx_b": Curve(points, p.rx_b_ohm),
            "mirror_a": Curve(points, p.mirror_a), "mirror_b": Curve(points, p.mirror_b),
            "pole_a": Curve(points, p.mirror_pole_a_hz), "pole_b": Curve(points, p.mirror_pole_b_hz),
            "copy": Curve(points, p.copy_gain), "copy_pole": Curve(points, p.copy_pole_hz),
            "node_n_farad": Curve(points, p.node_n_farad, False), "node_m_farad": Curve(points, p.node_m_farad, False),
            "node_m_siemens": Curve(points, p.node_m_siemens, False),
            "coupling_n_farad": Curve(points, p.coupling_n_farad, False),
            "coupling_n_siemens": Curve(points, p.coupling_n_siemens, False),
            "coupling_m_farad": Curve(points, p.coupling_m_farad, False),
            "coupling_m_siemens": Curve(points, p.coupling_m_siemens, False),
            "dc_n": Curve(points, p.dc_n_amp, False), "dc_m": Curve(points, p.dc_m_amp, False),
            "dc_out": Curve(points, p.dc_out_amp, False),
        }

    def drawn(self, draw):
        """The same filter under another mismatch draw, without fitting its curves again."""
        model = Filter.__new__(Filter)
        model.p, model.draw, model.curves = self.p, draw, self.curves
        return model

    # LOOP TERMS
    def loop(self, codes):
        if getattr(self, "_codes", None) == codes:
            return self._loop
        self._codes, self._loop = codes, self._terms(codes)
        return self._loop

    def _terms(self, codes):
        p, draw, curve = self.p, self.draw, self.curves
        bias_a = p.loop_bias_a_amp[codes.rx] * math.exp(draw.bias / 2)
        bias_b = p.loop_bias_b_amp[codes.rx] * math.exp(-draw.bias / 2)
        middle = math.sqrt(bias_a * bias_b)
        copy = (p.gain_k[codes.gain] * curve["copy"](bias_a) / curve["copy"](p.gain_reference_amp)
                * math.exp(draw.copy))
        return Loop(rx_a=curve["rx_a"](bias_a) * math.exp(draw.rx_a), rx_b=curve["rx_b"](bias_b) * math.exp(draw.rx_b),
                    mirror_a=curve["mirror_a"](bias_a) * math.exp(draw.mirror_a),
                    mirror_b=curve["mirror_b"](bias_b) * math.exp(draw.mirror_b),
                    pole_a=curve["pole_a"](bias_a), pole_b=curve["pole_b"](bias_b),
                    copy=copy, copy_pole=curve["copy_pole"](bias_a),
                    node_n_farad=curve["node_n_farad"](middle), node_m_farad=curve["node_m_farad"](middle),
                    node_m_siemens=curve["node_m_siemens"](middle),
                    coupling_n_farad=curve["coupling_n_farad"](bias_a),
                    coupling_n_siemens=curve["coupling_n_siemens"](bias_a),
                    coupling_m_farad=curve["coupling_m_farad"](bias_a),
                    coupling_m_siemens=curve["coupling_m_siemens"](bias_a),
                    c1=p.c1_farad * math.exp(draw.capacitor / 2), c2=p.c2_farad * math.exp(-draw.capacitor / 2),
                    bias_a=bias_a, bias_b=bias_b)

    def ideal_f0(self, codes):
        """f0 = sqrt(kA kB/(Rx_A Rx_B C1 C2))/(2 pi), with the Z ratios kA and kB of the two conveyors."""
        loop = self.loop(codes)
        return math.sqrt(loop.mirror_a * loop.mirror_b / (loop.rx_a * loop.rx_b * loop.c1 * loop.c2)) / (2 * math.pi)

    # TWO-PORT AT N AND M
    # Currents into the core: at N, 1/Rx_A + s C_N and the Z of B driven from M through Rx_B and vag;
    # at M, the Z of A driven from N and the node's own admittance. Outside the core: C1 and the driver at N,
    # the lead in series with C2 at M.
    # Y of A couples into vagq, whose tap is a few hundred kilohms at f0, so vagq follows N by about 1%.
    # A's X current is then (V_N - V_q)/Rx_A, which enters every term that A's X current drives, and the
    # vag driver, a follower of vagq, moves X of B by as much.
    def nodes(self, frequency, codes):
        loop, p = self.loop(codes), self.p
        s = 2j * math.pi * np.asarray(frequency, dtype=float)
        vag = p.vag_ohm + s * p.vag_henry
        b_x = loop.h_b(s) / (loop.rx_b + vag)        # current into N from Z of B per volt across B's X and Y
        follow = self.vag_follow(s)
        tap = p.vagq_ohm / (1 + s * p.vagq_ohm * p.vagq_farad)
        quiet_n = tap * (loop.coupling_n_siemens + s * loop.coupling_n_farad)
        quiet_m = tap * (loop.coupling_m_siemens + s * loop.coupling_m_farad)
        x_n, x_m = (1 - quiet_n) / loop.rx_a, -quiet_m / loop.rx_a    # A's X current per volt at N and at M
        nn = x_n + b_x * follow * quiet_n + s * loop.node_n_farad + s * (loop.c1 + p.source_farad) + 1 / p.source_ohm
        nm = x_m + b_x * (follow * quiet_m - 1)
        mn = loop.h_a(s) * x_n
        mm = loop.h_a(s) * x_m + loop.node_m_siemens + s * loop.node_m_farad + s * loop.c2 / (1 + s * p.lead_ohm * loop.c2)
        output = -loop.output_copy(s) * np.array([x_n, x_m])
        return loop, s, (nn, nm, mn, mm), output

    def vag_follow(self, s):
        return self.p.vag_follow / (1 + s / (2 * math.pi * self.p.vag_follow_pole_hz))

    def weights(self, frequency, codes):
        """Output current for a current injected at N and for one injected at M."""
        loop, s, (nn, nm, mn, mm), (from_n, from_m) = self.nodes(frequency, codes)
        determinant = nn * mm - nm * mn
        return (from_n * mm - from_m * mn) / determinant, (from_m * nn - from_n * nm) / determinant

    def transfer(self, frequency, codes):
        """iout over iin: the copy of the current in Rx_A, -k I_A."""
        return self.weights(frequency, codes)[0]

    def admittance(self, frequency, codes):
        """Y at N: s C1 + 1/Rx_A + H_A H_B (R + 1/(s C2)) / (Rx_A Rx_B), with the node, tap and driver terms."""
        loop, s, (nn, nm, mn, mm), output = self.nodes(frequency, codes)
        return nn - nm * mn / mm

    def response(self, codes):
        """f0, Q and gain on the transistor sweep's points, as its measurement takes them. The points within a
        factor of 3 of the ideal f0 hold the peak and both half-power points, and the whole sweep is taken
        where they do not."""
        guess = self.ideal_f0(codes)
        near = SWEEP_HZ[(SWEEP_HZ > guess / 3) & (SWEEP_HZ < guess * 3)]
        try:
            return Response(*peak(near, self.transfer(near, codes)))
        except MeasureError:
            return Response(*peak(SWEEP_HZ, self.transfer(SWEEP_HZ, codes)))

    # DC OFFSET
    def offset(self, codes):
        """Output DC current into the load (nA), the offset DAC's included."""
        p, curve = self.p, self.curves
        loop = self.loop(codes)
        gain = p.gain_k[codes.gain] / p.gain_k[REFERENCE_GAIN_CODE]
        held = Held(dc_n=curve["dc_n"](loop.bias_a), dc_m=curve["dc_m"](loop.bias_a),
                    dc_out=curve["dc_out"](loop.bias_a) * gain, rx_a=loop.rx_a, rx_b=loop.rx_b + p.vag_ohm,
                    mirror_a=loop.mirror_a, mirror_b=loop.mirror_b, node_m_siemens=loop.node_m_siemens, copy=loop.copy)
        dac = p.offset_dac_amp[codes.offset + 31]
        return (held.output(p.vdd_volt / 2 - p.vagq_volt, p.source_ohm) + dac + self.draw.offset_amp) * 1e9


@dataclass(frozen=True)
class Held:
    """The core with N and M held: DC currents out of N, M and iout, and its DC two-port."""

    dc_n: float
    dc_m: float
    dc_out: float
    rx_a: float
    rx_b: float
    mirror_a: float
    mirror_b: float
    node_m_siemens: float
    copy: float

    def output(self, source_volt, source_ohm):
        """Output DC current (A) once N and M are let go: M has no DC path, so A's X current moves until its
        Z copy cancels M's current, and the output copy carries that move."""
        matrix = np.array([[1 / self.rx_a + 1 / source_ohm, -self.mirror_b / self.rx_b],
                           [self.mirror_a / self.rx_a, self.node_m_siemens]])
        moved = np.linalg.solve(matrix, [self.dc_n + source_volt / source_ohm, self.dc_m])
        return self.dc_out - self.copy / self.rx_a * moved[0]
