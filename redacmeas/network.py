# ------------------------------------------------------------------------------
# network.py  Modes of the RC ladder and its model parameters
# ------------------------------------------------------------------------------
import math

import numpy as np

from redacmeas.model import PARAMETERS

HALF_CLOCK = 5e-9
CLOCK = 10e-9
BITS = 10
WORD_LIMIT = 8191
DELAY_LIMIT = 31


class NetworkError(Exception):
    pass


def _positive(name, value, allow_zero=False):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise NetworkError(f"{name} is not a number: {value!r}")
    if not math.isfinite(number) or number < 0 or (number == 0 and not allow_zero):
        raise NetworkError(f"{name} out of range: {value!r}")
    return number


# ---- Ladder -------------------------------------------------------------------

class Ladder:
    """Resistor of `segments` equal sections from XDRV (node 0) to NRC (last
    node), each section carrying its share of Cpar half at each end, as the
    kit lumps a res_high_po instance, C on NRC and the driver's own
    capacitance on XDRV."""

    def __init__(self, resistance, capacitance, parasitic, segments, xdrv_capacitance=0.0):
        self.resistance = _positive("R", resistance)
        self.capacitance = _positive("C", capacitance)
        self.parasitic = _positive("Cpar", parasitic, allow_zero=True)
        if isinstance(segments, bool) or not isinstance(segments, (int, np.integer)) or segments < 1:
            raise NetworkError(f"segment count must be a whole number of at least 1: {segments!r}")
        self.segments = int(segments)
        self.xdrv_capacitance = _positive("XDRV capacitance", xdrv_capacitance, allow_zero=True)

        nodes = np.full(self.segments + 1, self.parasitic / self.segments)
        nodes[0] /= 2
        nodes[-1] /= 2
        nodes[0] += self.xdrv_capacitance
        nodes[-1] += self.capacitance

        # Nodes without capacitance follow the others at once and are folded
        # into the conductances, so that a ladder without Cpar stays regular
        self.kept = nodes > 0
        self.capacitances = nodes[self.kept]
        self.total = float(self.capacitances.sum())

    def conductances(self, drive_resistance):
        size = self.segments + 1
        section = self.segments / self.resistance
        matrix = np.zeros((size, size))
        for index in range(self.segments):
            matrix[index, index] += section
            matrix[index + 1, index + 1] += section
            matrix[index, index + 1] -= section
            matrix[index + 1, index] -= section
        matrix[0, 0] += 1 / drive_resistance

        kept, folded = self.kept, ~self.kept
        if not folded.any():
            return matrix
        bridge = matrix[np.ix_(kept, folded)] @ np.linalg.inv(matrix[np.ix_(folded, folded)])
        return matrix[np.ix_(kept, kept)] - bridge @ matrix[np.ix_(folded, kept)]

    def driven(self, drive_resistance):
        return Drive(self, _positive("driver resistance", drive_resistance))

    def share(self, volts):
        """NRC once the released network has shared its charge."""
        return float(self.capacitances @ volts / self.total)


class Drive:
    """The ladder with the driver on XDRV through its on-resistance, as modes."""

    def __init__(self, ladder, drive_resistance):
        self.ladder = ladder
        self.drive_resistance = drive_resistance
        matrix = ladder.conductances(drive_resistance)
        root = np.sqrt(ladder.capacitances)
        rates, vectors = np.linalg.eigh(matrix / np.outer(root, root))
        self.taus = 1 / rates
        self.shapes = vectors / root[:, None]
        self.projections = vectors.T * root[None, :]
        self._propagators = {}

    @property
    def tau0(self):
        return float(self.taus[0])

    @property
    def tau1(self):
        if len(self.taus) < 2:
            raise NetworkError("the ladder has a single mode")
        return float(self.taus[1])

    def residues(self):
        """Residues a_k of the NRC step response, 1 - sum a_k exp(-t / tau_k)."""
        return self.shapes[-1, :] * (self.projections @ np.ones(len(self.taus)))

    def lag(self):
        """Delay of NRC behind a drive edge once the higher modes have died."""
        return self.tau0 * math.log(self.residues()[0])

    def body_share(self):
        """Release step over half the swing, u - NRC, of the dominant mode. The
        model steps NRC by par_ratio (p - NRC) with p at (u + NRC) / 2."""
        shape = self.shapes[:, 0] / self.shapes[-1, 0]
        return 2 * float(self.ladder.capacitances @ (1 - shape)) / self.ladder.total

    def advance(self, volts, level, seconds):
        if seconds <= 0:
            return volts
        key = round(seconds * 1e15)
        if key not in self._propagators:
            decay = np.exp(-seconds / self.taus)
            self._propagators[key] = (self.shapes * decay[None, :]) @ self.projections
        return level + self._propagators[key] @ (volts - level)


# ---- Conversions --------------------------------------------------------------

def conversion(ladder, high, low, code, bit_seconds, delay_seconds, vref):
    """NRC after release for one code, from a discharged network, LSB first."""
    volts = np.zeros(len(ladder.capacitances))
    for index in range(BITS):
        if (code >> index) & 1:
            volts = high.advance(volts, vref, bit_seconds)
        else:
            volts = low.advance(volts, 0.0, bit_seconds)
    volts = low.advance(volts, 0.0, delay_seconds)
    return ladder.share(volts)


def transfer(ladder, high, low, codes, bit_seconds, delay_seconds, vref):
    return {code: conversion(ladder, high, low, code, bit_seconds, delay_seconds, vref) for code in codes}


def trials(ladder, high, low, bit_seconds, delay_seconds, vref):
    """Trial H (one high bit from ground) and trial L (one low bit from VREF),
    each ending with the delay and the release."""
    zero = np.zeros(len(ladder.capacitances))
    trial_high = low.advance(high.advance(zero, vref, bit_seconds), 0.0, delay_seconds)
    trial_low = low.advance(zero + vref, 0.0, bit_seconds + delay_seconds)
    return ladder.share(trial_high), ladder.share(trial_low)


def trial_word(ladder, high, low, delay_seconds, vref, limit=WORD_LIMIT):
    """Smallest word, in half clocks, whose trial H is not below its trial L.
    The search stores the mean of its two thresholds M + 1/2, rounded up, which
    is this word when the comparator has no offset."""
    def settled(word):
        trial_high, trial_low = trials(ladder, high, low, word * HALF_CLOCK, delay_seconds, vref)
        return trial_high >= trial_low

    if settled(1) or not settled(limit):
        raise NetworkError(f"the trials do not cross between words 1 and {limit}")
    short, long = 1, limit
    while long - short > 1:
        middle = (short + long) // 2
        if settled(middle):
            long = middle
        else:
            short = middle
    return long


# ---- Model parameters ---------------------------------------------------------

def model_parameters(ladder, high, low, vref):
    """The model's parameters for an ideal driver and output path on this
    network. tau1 and t_lag are taken from the low drive, as the fit does."""
    share_high, share_low = high.body_share(), low.body_share()
    network = "ladder modes"
    parameters = {
        "vref": vref, "tau0_h": high.tau0, "tau0_l": low.tau0, "tau1": low.tau1,
        "par_ratio": (share_high + share_low) / 2, "t_lag": low.lag(), "t_gap": 0.0,
        "leak_0": 0.0, "leak_1": 0.0, "c_net": ladder.total,
        "tau_preg": 50e-9, "tau_prer": 500e-9, "prer_residue": 0.0,
        "bin_ratio": 0.0, "vos_track": 0.0, "vos_hold": 0.0, "out_floor": 0.0,
        "droop_0": 0.0, "droop_1": 0.0, "cal_gain": 1.0,
        "comp_offset": 0.0, "comp_noise_rms": 0.0, "comp_kick": 0.0,
    }
    sources = {name: "ideal, the network alone is modelled" for name in parameters}
    sources.update({
        "vref": "given",
        "tau0_h": f"{network}, dominant, R_H {high.drive_resistance:.6g} Ohm",
        "tau0_l": f"{network}, dominant, R_L {low.drive_resistance:.6g} Ohm",
        "tau1": f"{network}, first non-dominant, R_L",
        "par_ratio": f"{network}, release step of the dominant shape, mean of "
                     f"{share_high:.6g} (R_H) and {share_low:.6g} (R_L)",
        "t_lag": f"{network}, tau0 ln a0 of the NRC step, R_L",
        "c_net": "C, Cpar and the XDRV capacitance",
        "tau_preg": "as fitted, presets run to completion",
        "tau_prer": "as fitted, presets run to completion",
        "cal_gain": "ideal Ccal sampling",
    })
    if set(parameters) != set(PARAMETERS):
        raise NetworkError("parameter set differs from the model's")
    return parameters, sources
