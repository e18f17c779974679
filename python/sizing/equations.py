"""The paper's small-signal expressions, on conductances in siemens."""

import math
from dataclasses import dataclass
from numbers import Real

from .errors import SizingError


def positive(value, name):
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value) or value <= 0:
        raise SizingError(f"{name} = {value!r} must be a positive finite number")
    return float(value)


def not_negative(value, name):
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value) or value < 0:
        raise SizingError(f"{name} = {value!r} must be a finite number of at least zero")
    return float(value)


def input_resistance(gm_a, gm_b):
    """Rin = 1/(gm_a + gm_b) of an input node that holds two common-gate devices.

    The paper's Rn = 1/(gm2 + gm5), and Rp with gm3 and gm6.
    """
    return 1.0 / (positive(gm_a, "gm_a") + positive(gm_b, "gm_b"))


def mirror_ratio(gm_out, gm_diode):
    return positive(gm_out, "gm_out") / positive(gm_diode, "gm_diode")


def cascode_transfer(gm, gmbs, gds_load):
    """Share of a source current that leaves a common-gate device at its drain.

    The device's source node also has gds_load to ground, which takes the rest.
    """
    drive = positive(gm, "gm") + not_negative(gmbs, "gmbs")
    return drive / (drive + not_negative(gds_load, "gds_load"))


def current_gain(terms):
    """alpha = sum(gm_i G_i) / sum(gm_i) over the paths of one input.

    Each term is the gm of the common-gate device that feeds a path and the gain
    of that path to z, a product of mirror ratios and cascode transfers. The
    input current splits between the devices in proportion to their gm, so
    alpha_p and alpha_n of the paper both take this form.
    """
    terms = list(terms)
    if not terms:
        raise SizingError("current_gain needs at least one path")

    total = 0.0
    weighted = 0.0
    for index, (gm, gain) in enumerate(terms):
        gm = positive(gm, f"gm of path {index}")
        total += gm
        weighted += gm * positive(gain, f"gain of path {index}")
    return weighted / total


@dataclass(frozen=True)
class Transconductor:
    beta_1: float
    beta_2: float
    gm: float


def transconductor(gm22, gm23, gm24, gm25):
    """beta_1, beta_2 and gm of the pair M22/M23 with the load mirror M24/M25.

    The paper gives Ix = beta_1 gm22 V1 - beta_2 gm23 V2. We drive V1 with z and
    hold V2 at vref, so the gm returned is dIx/dVz = beta_1 gm22. Both
    coefficients reduce to (1 + gm25/gm24) gm22 gm23/(gm22 + gm23), because the
    pair with an ideal tail has no common-mode gain, so beta_1 gm22 is also the
    differential gm of the stage.
    """
    gm22 = positive(gm22, "gm22")
    gm23 = positive(gm23, "gm23")
    gm24 = positive(gm24, "gm24")
    gm25 = positive(gm25, "gm25")

    imbalance = (gm23 * gm24 - gm22 * gm25) / (gm24 * (gm22 + gm23))
    beta_1 = gm25 / gm24 + imbalance
    beta_2 = 1.0 - imbalance
    return Transconductor(beta_1=beta_1, beta_2=beta_2, gm=beta_1 * gm22)
