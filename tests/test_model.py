# ------------------------------------------------------------------------------
# test_model.py  Tests of the model fit and its static figures
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from redacmeas import model
from redacmeas.waves import LSB_VOLTS


def ideal(bow_lsb=0.0, step_at=None, step_lsb=0.0):
    table = {}
    for code in range(1024):
        x = (code - 16) / (1008 - 16)
        volts = code * LSB_VOLTS + bow_lsb * LSB_VOLTS * 4 * x * (1 - x)
        if step_at is not None and code >= step_at:
            volts += step_lsb * LSB_VOLTS
        table[code] = volts
    return table


def test_ideal_transfer_is_linear():
    result = model.linearity(ideal())
    assert result["inl_max"] < 1e-9
    assert result["dnl_max"] < 1e-9


def test_bow_gives_its_inl():
    assert model.linearity(ideal(bow_lsb=0.8))["inl_max"] == pytest.approx(0.8, abs=0.01)


def test_step_at_mid_scale_gives_its_dnl():
    result = model.linearity(ideal(step_at=512, step_lsb=0.3))
    assert result["dnl_mid"] == pytest.approx(0.3, abs=0.01)
    assert result["dnl_max"] == pytest.approx(0.3, abs=0.01)


def test_missing_code_fails():
    table = ideal()
    del table[700]
    with pytest.raises(model.FitError):
        model.linearity(table)


def test_sndr_of_ideal_quantiser():
    # Full scale of 992 codes, so about 6.02 log2(992) + 1.76 dB
    sndr, _ = model.sndr_db(ideal())
    assert sndr == pytest.approx(6.02 * math.log2(992) + 1.76, abs=1.0)


def test_sndr_falls_with_noise():
    clean, _ = model.sndr_db(ideal())
    noisy, _ = model.sndr_db(ideal(), noise_rms=2 * LSB_VOLTS)
    assert noisy < clean - 6


def test_sndr_needs_coherence():
    with pytest.raises(model.FitError):
        model.sndr_db(ideal(), samples=4096, cycles=128)


def test_tau_from_reads():
    tau = 25e-6
    first = 0.8 * (1 - math.exp(-5e-6 / tau))
    second = 0.8 * (1 - math.exp(-15e-6 / tau))
    assert model.tau_from_reads(0.8, first, second, 10e-6) == pytest.approx(tau, rel=1e-9)


def test_tau_without_relaxation_fails():
    with pytest.raises(model.FitError):
        model.tau_from_reads(0.8, 0.5, 0.4, 10e-6)


def test_par_ratio_from_release():
    before, ratio = 0.3, 0.004
    after = before + ratio * ((0.8 + before) / 2 - before)
    assert model.par_ratio_from_release(0.8, before, after) == pytest.approx(ratio, rel=1e-9)


def test_line_fit():
    offset, slope = model.line_fit([0.0, 1.0], [2.0, 5.0])
    assert offset == pytest.approx(2.0)
    assert slope == pytest.approx(3.0)


def test_parameters_must_all_be_fitted(tmp_path):
    with pytest.raises(model.FitError):
        model.write_parameters(tmp_path / "p", {"vref": 0.8}, {"vref": "test"})


def test_transfer_takes_the_named_frame():
    rows = [(16, 0, 3466, 0.1, 0.1), (16, 1, 3466, 0.2, 0.2)]
    assert model.transfer(rows) == {16: 0.2}


def test_match_in_lsb():
    assert model.match_lsb({511: 0.4, 512: 0.4}, {511: 0.4 + LSB_VOLTS / 2, 512: 0.4}) == pytest.approx(0.5)
    assert np.isfinite(model.match_lsb({511: 0.0}, {511: 0.0}))


def test_lag_from_read():
    tau, lag = 25e-6, 20e-9
    first = 0.8 * (1 - math.exp(-(5e-6 - lag) / tau))
    assert model.lag_from_read(0.8, 0.0, first, 5e-6, tau) == pytest.approx(lag, rel=1e-6)
