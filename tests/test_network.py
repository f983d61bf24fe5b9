# ------------------------------------------------------------------------------
# test_network.py  Tests of the RC ladder and its model parameters
# ------------------------------------------------------------------------------
import math
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from redacmeas import model, network

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import any_network                                        # noqa: E402

VREF = 0.8
CODES = range(model.FIRST_CODE, model.LAST_CODE + 1)


def read_parameters(path):
    values = {}
    for line in path.read_text().splitlines():
        words = line.split("#", 1)[0].split()
        if words:
            assert len(words) == 2, f"unparsed line {line!r}"
            values[words[0]] = float(words[1])
    return values


def cases():
    with open(ROOT / "tests" / "cases" / "networks.toml", "rb") as handle:
        return tomllib.load(handle)


def case_network(name):
    case = cases()[name]
    ladder = network.Ladder(case["resistance"], case["capacitance"], case["parasitic"], case["segments"])
    return ladder, ladder.driven(case["r_high"]), ladder.driven(case["r_low"])


# ---- Modes --------------------------------------------------------------------

def test_one_segment_without_cpar_is_one_pole():
    ladder = network.Ladder(100e3, 10e-12, 0.0, 1)
    drive = ladder.driven(5e3)
    assert len(drive.taus) == 1
    assert drive.tau0 == pytest.approx(105e3 * 10e-12, rel=1e-12)
    assert drive.residues() == pytest.approx([1.0], rel=1e-12)
    assert drive.lag() == pytest.approx(0.0, abs=1e-18)
    assert drive.body_share() == pytest.approx(0.0, abs=1e-12)


def test_segments_without_cpar_stay_one_pole():
    drive = network.Ladder(100e3, 10e-12, 0.0, 16).driven(5e3)
    assert len(drive.taus) == 1
    assert drive.tau0 == pytest.approx(105e3 * 10e-12, rel=1e-12)


@pytest.mark.parametrize("segments", [1, 3, 16])
def test_time_constants_add_up_to_the_elmore_sum(segments):
    # The sum of all time constants is the first coefficient of the
    # denominator, (R + Rb)(C + Cpar/2) + Rb Cpar/2 for any cut of the line
    resistance, capacitance, parasitic, driver = 144e3, 444e-15, 36e-15, 4.2e3
    drive = network.Ladder(resistance, capacitance, parasitic, segments).driven(driver)
    elmore = (resistance + driver) * (capacitance + parasitic / 2) + parasitic * driver / 2
    assert len(drive.taus) == segments + 1
    assert drive.taus.sum() == pytest.approx(elmore, rel=1e-10)


def test_paper_example_gives_its_sum_of_time_constants():
    # 68.5 ns from the dominant-pole expansion of the published 40 nm example
    _ladder, high, _low = case_network("paper_40nm")
    assert high.taus.sum() == pytest.approx(68.5e-9, abs=0.05e-9)
    assert high.tau0 < high.taus.sum()


def test_dominant_mode_of_a_uniform_line():
    # To first order in Cpar/C, tau0 = (R + Rb) C + Cpar (R + 2 Rb) / 3
    resistance, capacitance, parasitic, driver = 800e3, 30e-12, 30e-15, 8e3
    drive = network.Ladder(resistance, capacitance, parasitic, 400).driven(driver)
    expected = (resistance + driver) * capacitance + parasitic * (resistance + 2 * driver) / 3
    assert drive.tau0 == pytest.approx(expected, rel=1e-6)
    assert drive.tau0 != pytest.approx((resistance + driver) * (capacitance + parasitic / 2), rel=1e-6)


def test_first_higher_mode_of_a_uniform_line():
    # Both ends held by low impedances, so tau1 = R Cpar / pi^2
    resistance, parasitic = 800e3, 0.1e-12
    drive = network.Ladder(resistance, 1e-9, parasitic, 400).driven(1.0)
    assert drive.tau1 == pytest.approx(resistance * parasitic / math.pi ** 2, rel=1e-3)
    assert drive.taus[2] == pytest.approx(drive.tau1 / 4, rel=1e-3)


def test_lag_and_share_of_a_uniform_line():
    # The lag is the sum of the higher modes, R Cpar / 6, and the body of a
    # straight profile shares Cpar / (C + Cpar)
    resistance, capacitance, parasitic = 800e3, 30e-12, 60e-15
    drive = network.Ladder(resistance, capacitance, parasitic, 400).driven(1.0)
    assert drive.lag() == pytest.approx(resistance * parasitic / 6, rel=5e-3)
    assert drive.body_share() == pytest.approx(parasitic / (capacitance + parasitic), rel=5e-3)
    residues = drive.residues()
    assert residues.sum() == pytest.approx(1.0, abs=1e-9)
    assert residues[0] > 1 and residues[1] < 0


def test_driver_capacitance_adds_to_the_release_share():
    plain = network.Ladder(800e3, 30e-12, 60e-15, 16).driven(2e3)
    loaded = network.Ladder(800e3, 30e-12, 60e-15, 16, xdrv_capacitance=10e-15).driven(2e3)
    assert loaded.body_share() > plain.body_share()


def test_nominal_parameters_are_reproduced():
    # The budget network gives the budget parameters of the logic bench. The
    # nominal file rounds tau0 to 25 us and tau1 to 9 ns, hence 2 and 5 %.
    nominal = read_parameters(ROOT / "model" / "nominal.params")
    ladder, high, low = case_network("redac_budget")
    mapped, _sources = network.model_parameters(ladder, high, low, nominal["vref"])
    assert mapped["tau0_h"] == pytest.approx(nominal["tau0_h"], rel=0.02)
    assert mapped["tau0_l"] == pytest.approx(nominal["tau0_l"], rel=0.02)
    assert mapped["tau1"] == pytest.approx(nominal["tau1"], rel=0.05)
    assert mapped["par_ratio"] == pytest.approx(nominal["par_ratio"], rel=0.02)
    assert mapped["c_net"] == pytest.approx(nominal["c_net"], rel=0.01)


def test_mapping_fills_every_model_parameter():
    ladder, high, low = case_network("redac_tt")
    mapped, sources = network.model_parameters(ladder, high, low, VREF)
    assert list(mapped) == model.PARAMETERS
    assert set(sources) == set(model.PARAMETERS)


def test_schematic_network_gives_its_tau0():
    # 23.8 us for the schematic network with the driver at tt
    _ladder, high, low = case_network("redac_tt")
    assert high.tau0 == pytest.approx(23.8e-6, rel=0.005)
    assert low.tau0 > high.tau0


# ---- Conversions --------------------------------------------------------------

def test_first_order_network_converts_exactly():
    ladder = network.Ladder(100e3, 10e-12, 0.0, 4)
    drive = ladder.driven(1e3)
    bit = drive.tau0 * math.log(2)
    for code in (0, 1, 511, 512, 1023):
        assert network.conversion(ladder, drive, drive, code, bit, 0.0, VREF) == \
            pytest.approx(code / 1024 * VREF, abs=1e-12)
    delay = 50e-9
    assert network.conversion(ladder, drive, drive, 700, bit, delay, VREF) == \
        pytest.approx(700 / 1024 * VREF * math.exp(-delay / drive.tau0), abs=1e-12)


def test_bits_go_out_lsb_first():
    # Unequal drives make code 1 and code 512 differ from their swapped order
    ladder = network.Ladder(100e3, 10e-12, 0.0, 1)
    high, low = ladder.driven(1e3), ladder.driven(30e3)
    bit = high.tau0 * math.log(2)
    first = network.conversion(ladder, high, low, 1, bit, 0.0, VREF)
    last = network.conversion(ladder, high, low, 512, bit, 0.0, VREF)
    assert first == pytest.approx(VREF * 0.5 * math.exp(-9 * bit / low.tau0), rel=1e-9)
    assert last == pytest.approx(VREF * 0.5, rel=1e-9)


def test_parasitic_error_at_mid_scale():
    # Without Tdel the last bit is cut by the lag and its release shares the
    # body, so 512 over 511 moves by 512 (par_ratio - 2 t_lag / tau0) LSB.
    # A Tdel of ten tau1 leaves only the half-clock grid, here none.
    ladder = network.Ladder(144e3, 444e-15, 4e-15, 64)
    drive = ladder.driven(1e3)
    bit = drive.tau0 * math.log(2)
    expected = 512 * (drive.body_share() - 2 * drive.lag() / drive.tau0)
    bare = model.linearity(network.transfer(ladder, drive, drive, CODES, bit, 0.0, VREF))
    assert bare["dnl"][511 - model.FIRST_CODE] == pytest.approx(expected, rel=0.05)
    assert expected > 1.0
    delayed = model.linearity(network.transfer(ladder, drive, drive, CODES, bit, 10 * drive.tau1, VREF))
    assert delayed["dnl_max"] < 0.01


def test_trial_word_of_a_first_order_network():
    # T = tau0 ln2 at 3466.3 half clocks, so the first word with H >= L is 3467
    ladder = network.Ladder(1e6, 1e-12, 0.0, 1)
    tau = 3466.3 * network.HALF_CLOCK / math.log(2)
    drive = ladder.driven(tau / 1e-12 - 1e6)
    assert network.trial_word(ladder, drive, drive, 0.0, VREF) == 3467
    assert network.trial_word(ladder, drive, drive, 90e-9, VREF) == 3467


def test_trial_word_out_of_reach_fails():
    ladder = network.Ladder(1e6, 100e-12, 0.0, 1)
    drive = ladder.driven(1e3)
    with pytest.raises(network.NetworkError):
        network.trial_word(ladder, drive, drive, 0.0, VREF)


# ---- Inputs -------------------------------------------------------------------

@pytest.mark.parametrize("values", [
    (-1.0, 1e-12, 0.0, 4), (1e3, 0.0, 0.0, 4), (1e3, 1e-12, -1e-15, 4),
    (1e3, 1e-12, 0.0, 0), (1e3, 1e-12, 0.0, 2.5), (1e3, 1e-12, 0.0, True),
    ("abc", 1e-12, 0.0, 4), (float("nan"), 1e-12, 0.0, 4),
])
def test_garbled_network_fails(values):
    with pytest.raises(network.NetworkError):
        network.Ladder(*values)


def test_zero_driver_resistance_fails():
    with pytest.raises(network.NetworkError):
        network.Ladder(1e3, 1e-12, 0.0, 4).driven(0.0)


def test_command_needs_a_whole_network(tmp_path):
    with pytest.raises(any_network.CommandError):
        any_network.main(["--resistance", "1e5", "--capacitance", "1e-12", "--dir", str(tmp_path)])


@pytest.mark.parametrize("extra", [
    ["--case", "nocase"], ["--delay", "32"], ["--delay", "-1"], ["--word", "0"], ["--word", "8192"],
    ["--exact-word", "900", "--word", "900"], ["--time-scale", "0"],
    ["--vref", "-0.8"], ["--segments", "0"], ["--r-low", "0"],
])
def test_command_rejects_bad_options(tmp_path, extra):
    arguments = ["--case", "redac_tt", "--dir", str(tmp_path)] + extra
    with pytest.raises((any_network.CommandError, network.NetworkError)):
        any_network.main(arguments)
    assert not (tmp_path / "model_build").exists()


def test_case_file_holds_complete_networks():
    for name, case in cases().items():
        assert set(case) <= set(any_network.NETWORK_FIELDS), name
        assert {"resistance", "capacitance", "parasitic", "r_high", "r_low", "segments"} <= set(case), name
