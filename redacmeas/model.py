# ------------------------------------------------------------------------------
# model.py  Fit of the macro model and its static figures
# ------------------------------------------------------------------------------
import math

import numpy as np

from redacmeas.waves import LSB_VOLTS

FIRST_CODE = 16
LAST_CODE = 1008

# Order of the model's parameter file
PARAMETERS = ["vref", "tau0_h", "tau0_l", "tau1", "par_ratio", "t_lag", "t_gap", "leak_0", "leak_1", "c_net",
              "tau_preg", "tau_prer", "prer_residue", "bin_ratio", "vos_track", "vos_hold", "out_floor",
              "droop_0", "droop_1", "cal_gain", "comp_offset", "comp_noise_rms", "comp_kick"]


class FitError(Exception):
    pass


# ---- Block fits ---------------------------------------------------------------

def tau_from_reads(target, first, second, interval):
    """Time constant of a relaxation towards target read twice, interval apart."""
    ratio = (target - first) / (target - second)
    if ratio <= 1:
        raise FitError(f"no relaxation towards {target} V between {first} V and {second} V")
    return interval / math.log(ratio)


def lag_from_read(target, start, first, after, tau):
    """Delay of the network's exponential behind the edge of the drive, from a
    read `after` seconds past the edge of a drive from `start` towards target."""
    return after + tau * math.log((target - first) / (target - start))


def par_ratio_from_release(target, before, after):
    """Share of the resistor body in the network charge, from the step at a
    release after a long drive towards target: the body sits at the mean of
    the two ends and shares onto the network."""
    body = (target + before) / 2
    if abs(body - before) < 1e-3:
        raise FitError("release step read too close to the driven level")
    return (after - before) / (body - before)


def line_fit(levels, values):
    """Offset and slope of a straight line through two or more points."""
    slope, offset = np.polyfit(np.asarray(levels, float), np.asarray(values, float), 1)
    return float(offset), float(slope)


def write_parameters(path, parameters, sources):
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise FitError("parameters not fitted: " + " ".join(missing))
    with open(path, "w") as handle:
        for name in PARAMETERS:
            handle.write(f"{name:16s} {parameters[name]:.9g}    # {sources[name]}\n")


# ---- Static figures -----------------------------------------------------------

def transfer(rows, frame=1):
    """Output of each code in one frame of its pair, from model_tb records
    (code, frame, word, out, nrc_at_release)."""
    table = {}
    for code, index, _word, out, _release in rows:
        if index == frame:
            table[int(code)] = out
    return table


def linearity(table):
    """INL and DNL over codes 16 to 1008 against the line through the end codes,
    in LSB of that line."""
    codes = np.arange(FIRST_CODE, LAST_CODE + 1)
    missing = [code for code in codes if code not in table]
    if missing:
        raise FitError(f"{len(missing)} codes have no output, first {missing[0]}")
    volts = np.array([table[code] for code in codes])
    step = (volts[-1] - volts[0]) / (LAST_CODE - FIRST_CODE)
    if step <= 0:
        raise FitError("output does not rise from the first code to the last")
    inl = (volts - (volts[0] + (codes - FIRST_CODE) * step)) / step
    dnl = np.diff(volts) / step - 1
    return {"codes": codes, "inl": inl, "dnl": dnl, "step": step,
            "inl_max": float(np.max(np.abs(inl))), "dnl_max": float(np.max(np.abs(dnl))),
            "dnl_mid": float(abs(dnl[511 - FIRST_CODE]))}


def sndr_db(table, samples=4096, cycles=127, noise_rms=0.0, seed=1):
    """SNDR of a coherent full-scale sine over codes 16 to 1008, each sample
    the static output of its code, with seeded white noise added."""
    if math.gcd(samples, cycles) != 1:
        raise FitError("the sine is not coherent: cycles and samples share a factor")
    middle = (FIRST_CODE + LAST_CODE) / 2
    amplitude = (LAST_CODE - FIRST_CODE) / 2
    phase = 2 * math.pi * cycles * np.arange(samples) / samples
    codes = np.clip(np.round(middle + amplitude * np.sin(phase)), FIRST_CODE, LAST_CODE).astype(int)
    volts = np.array([table[code] for code in codes])
    volts = volts + np.random.default_rng(seed).normal(0.0, noise_rms, samples)
    spectrum = np.abs(np.fft.rfft(volts - volts.mean())) ** 2
    signal = spectrum[cycles]
    rest = spectrum[1:].sum() - signal
    if rest <= 0:
        raise FitError("no noise or distortion in the spectrum")
    return 10 * math.log10(signal / rest), spectrum


def match_lsb(model, transistor):
    """Largest difference of the model's network voltages from a transistor
    run, in LSB."""
    return max(abs(model[code] - transistor[code]) for code in transistor) / LSB_VOLTS
