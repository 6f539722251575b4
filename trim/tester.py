from . import measure
from .procedure import Response
from .testbench import check_operating_point, deck, plot, simulate

SWEEP = ".ac dec 100 2k 1meg"
IDLE_STOP = 1e-3   # s, idle transient
IDLE_WINDOW = 200e-6  # s, averaged at its end, ten periods of 50 kHz


def ac_response(setup, codes, name=None):
    """Frequency and complex i(out)/i(in) at the given codes."""
    name = name or f"ac_{codes.tag}"
    plots = simulate(setup, name, deck(setup, codes, f".save i(vout)\n{SWEEP}", title="AC response"))
    sweep = plot(plots, "ac", name)
    return sweep.scale.real, sweep["i(vout)"]


def idle(setup, codes, saves=("i(vout)",), name=None):
    """An idle transient long enough to settle; returns its plot."""
    name = name or f"idle_{codes.tag}"
    analysis = f".save {' '.join(saves)}\n.tran 1u {IDLE_STOP:g} 0 5u"
    return plot(simulate(setup, name, deck(setup, codes, analysis, title="idle transient")), "tran", name)


def end_average(run, vector):
    """Average of a vector over the end of an idle transient."""
    return measure.average(run.scale.real, run[vector].real, IDLE_STOP - IDLE_WINDOW, IDLE_STOP)


def transient(setup, codes, name, inputs, stop, max_step, saves=("i(vout)",)):
    """A transient with the given input source lines; returns its plot."""
    analysis = f".save {' '.join(saves)}\n.tran {max_step / 4:.6g} {stop:.10g} 0 {max_step:.6g}"
    text = deck(setup, codes, analysis, inputs=inputs, title=name)
    return plot(simulate(setup, f"{name}_{codes.tag}", text), "tran", name)


class SpiceTester:
    def __init__(self, setup, label=""):
        self.setup = setup
        self.checked = set()
        self.label = f"{label}_" if label else ""  # keeps the decks of several testers in one folder apart

    def alive(self, codes):
        if codes not in self.checked:
            check_operating_point(self.setup, codes)
            self.checked.add(codes)

    def response(self, codes):
        self.alive(codes)
        return Response(*measure.peak(*ac_response(self.setup, codes, f"ac_{self.label}{codes.tag}")))

    def offset(self, codes):
        self.alive(codes)
        return end_average(idle(self.setup, codes, name=f"idle_{self.label}{codes.tag}"), "i(vout)") * 1e9
