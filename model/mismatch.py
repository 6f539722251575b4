import numpy as np

from .filter import Draw
from .parameters import MISMATCH, ModelError

SIGMAS = {"rx_a": "sigma_rx_a", "rx_b": "sigma_rx_b", "mirror_a": "sigma_mirror_a", "mirror_b": "sigma_mirror_b",
          "copy": "sigma_copy", "bias": "sigma_bias", "capacitor": "sigma_capacitor", "offset_amp": "sigma_offset_amp"}


def draws(parameters, count, seed):
    """count independent normal draws of the local mismatch terms, each with its sigma from the mismatch run."""
    missing = [name for name in MISMATCH if getattr(parameters, name) is None]
    if missing:
        raise ModelError(f"the parameters hold no mismatch run ({', '.join(missing)} missing)")
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise ModelError(f"the number of draws must be a positive integer, not {count!r}")
    generator = np.random.default_rng(seed)
    table = {field: generator.normal(0.0, getattr(parameters, sigma), count) for field, sigma in SIGMAS.items()}
    return [Draw(**{field: float(values[index]) for field, values in table.items()}) for index in range(count)]
