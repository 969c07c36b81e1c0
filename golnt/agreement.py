"""Agreement of the model's gains with the transistors', range by range."""

import math

from golnt.ngdata import DataError

RANGES = ("h", "l")


def gain_errors_db(model_db, transistor_db):
    """Return {range: |model - transistor|} in dB from two {range: gain in dB} maps.

    Range H must show more gain than range L on each side, which catches a swapped range.
    """
    for name, gains in (("model", model_db), ("transistor", transistor_db)):
        missing = [key for key in RANGES if key not in gains]
        if missing:
            raise DataError(f"{name} gain missing for range {missing}")
        if not all(isinstance(gains[key], (int, float)) and math.isfinite(gains[key]) for key in RANGES):
            raise DataError(f"{name} gains not finite numbers: {gains}")
        if gains["h"] <= gains["l"]:
            raise DataError(f"{name} gain of range H ({gains['h']:.2f} dB) not above range L ({gains['l']:.2f} dB)")
    return {key: abs(model_db[key] - transistor_db[key]) for key in RANGES}
