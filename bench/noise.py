import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from trim import measure as measures  # noqa: E402
from trim.command import run  # noqa: E402
from trim.testbench import LOAD_FARADS, LOAD_OHMS, deck, plot, simulate  # noqa: E402

LOW, HIGH = 1.0, 200e3  # Hz


def measure(setup, result, progress):
    # ngspice's .noise takes a voltage output, so the noise voltage across the noiseless load (20 kOhm
    # parallel 2 pF) is taken and divided by the load's impedance at each frequency, which gives the
    # noise current flowing out of iout into the next stage.
    name = f"noise_{result.codes.tag}"
    # The sweep ends a little above the band because ngspice stops at the last decade point below its end.
    analysis = f".noise v(load,mid) Iin1 dec 100 {LOW:g} {HIGH * 1.05:g}"
    spectrum = plot(simulate(setup, name, deck(setup, result.codes, analysis, title="output noise")), "noise spectral", name)
    frequency = spectrum.scale.real
    current = measures.load_current(frequency, spectrum["onoise_spectrum"].real, LOAD_OHMS, LOAD_FARADS)
    return {"noise_na": measures.noise_rms(frequency, current, LOW, HIGH) * 1e9}


if __name__ == "__main__":
    sys.exit(run("noise", measure))
