# ------------------------------------------------------------------------------
# test_model_noise.py  Tests of the noise figures and kT/C terms
# ------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import model_noise                                        # noqa: E402
from model_noise import NoiseError                        # noqa: E402

OUTPUT_LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
out_level_v = 0.399971
out_temp_c = 27
hold_farads = 4e-12
out_lf_uv = 50
out_lf_exchanged_uv = 40
out_hf_uv = 120
ro_noise_uv = 19.5
track_uv = 300
"""

COMP_LOG = """t_integrate_ns = 112.6
comp_band_mhz = 4.44
comp_noise_uv = 28.6
"""


def replaced(text, name, value):
    lines = [f"{name} = {value}" if line.startswith(f"{name} =") else line for line in text.splitlines()]
    return "\n".join(lines)


def dropped(text, name):
    return "\n".join(line for line in text.splitlines() if not line.startswith(f"{name} ="))


# ---- kT/C -----------------------------------------------------------------------

def test_kt_c_of_one_picofarad_at_27_c():
    assert model_noise.kt_c_volts(1e-12, 27.0) == pytest.approx(64.37e-6, rel=1e-3)


def test_kt_c_of_hold_and_network_capacitors():
    assert model_noise.kt_c_volts(4e-12, 27.0) == pytest.approx(32.19e-6, rel=1e-3)
    assert model_noise.kt_c_volts(32e-12, 27.0) == pytest.approx(11.38e-6, rel=1e-3)


def test_kt_c_scales_with_capacitance_and_temperature():
    base = model_noise.kt_c_volts(2e-12, 27.0)
    assert model_noise.kt_c_volts(8e-12, 27.0) == pytest.approx(base / 2)
    assert model_noise.kt_c_volts(2e-12, 327.15) == pytest.approx(base * math.sqrt(2), rel=1e-6)


def test_kt_c_refuses_a_bad_capacitance_or_temperature():
    with pytest.raises(NoiseError):
        model_noise.kt_c_volts(0.0, 27.0)
    with pytest.raises(NoiseError):
        model_noise.kt_c_volts(1e-12, -300.0)


# ---- Output figures ---------------------------------------------------------------

def test_output_log_is_read():
    figures = model_noise.parse_output_noise(OUTPUT_LOG)
    assert figures["track_uv"] == 300
    assert figures["out_hf_uv"] == 120
    assert figures["hold_farads"] == 4e-12


def test_output_terms_add_in_power():
    figures = model_noise.parse_output_noise(OUTPUT_LOG)
    terms = model_noise.output_noise_terms(figures, network_farads=32e-12)
    assert terms["network"] == pytest.approx(11.38, rel=1e-3)
    assert terms["track"] == 300
    assert terms["hold"] == 120
    # 50 uV in the low band, 40 uV of it exchanged: the other 30 uV counts twice
    assert terms["low_band"] == pytest.approx(60.0)
    expected = math.sqrt(11.38 ** 2 + 300 ** 2 + 120 ** 2 + 60 ** 2)
    assert model_noise.output_noise_uv(figures, 32e-12) == pytest.approx(expected, rel=1e-3)


def test_track_and_hold_are_not_swapped():
    figures = model_noise.parse_output_noise(replaced(OUTPUT_LOG, "track_uv", 10))
    terms = model_noise.output_noise_terms(figures)
    assert terms["track"] == 10
    assert terms["hold"] == 120


def test_exchanged_noise_cancels_in_the_low_band():
    text = replaced(OUTPUT_LOG, "out_lf_exchanged_uv", 50)
    terms = model_noise.output_noise_terms(model_noise.parse_output_noise(text))
    assert terms["low_band"] == 0.0


def test_exchanged_noise_above_the_total_fails():
    with pytest.raises(NoiseError):
        model_noise.parse_output_noise(replaced(OUTPUT_LOG, "out_lf_exchanged_uv", 60))


def test_noiseless_poly_resistor_fails():
    figures = model_noise.parse_output_noise(replaced(OUTPUT_LOG, "ro_noise_uv", 0))
    with pytest.raises(NoiseError, match="poly"):
        model_noise.output_noise_terms(figures)


def test_output_away_from_mid_scale_fails():
    with pytest.raises(NoiseError):
        model_noise.parse_output_noise(replaced(OUTPUT_LOG, "out_level_v", 0.012))


@pytest.mark.parametrize("name", model_noise.OUTPUT_FIGURES)
def test_missing_output_figure_fails(name):
    with pytest.raises(NoiseError, match=name):
        model_noise.parse_output_noise(dropped(OUTPUT_LOG, name))


@pytest.mark.parametrize("value", ["-1", "nan", "inf", "", "1.2.3"])
def test_bad_output_figure_fails(value):
    with pytest.raises(NoiseError):
        model_noise.parse_output_noise(replaced(OUTPUT_LOG, "out_hf_uv", value))


def test_last_printed_figure_counts():
    text = OUTPUT_LOG + "out_hf_uv = -1\n"
    with pytest.raises(NoiseError):
        model_noise.parse_output_noise(text)


# ---- Comparator figures ---------------------------------------------------------

def test_comparator_log_is_read_in_volts():
    figures = model_noise.parse_comparator_noise(COMP_LOG)
    assert model_noise.comparator_noise_volts(figures) == pytest.approx(28.6e-6)


@pytest.mark.parametrize("name", model_noise.COMP_FIGURES)
def test_missing_comparator_figure_fails(name):
    with pytest.raises(NoiseError, match=name):
        model_noise.parse_comparator_noise(dropped(COMP_LOG, name))


@pytest.mark.parametrize("value", ["-1", "nan", "0", "x"])
def test_bad_comparator_noise_fails(value):
    with pytest.raises(NoiseError):
        model_noise.parse_comparator_noise(replaced(COMP_LOG, "comp_noise_uv", value))


def test_empty_log_fails():
    with pytest.raises(NoiseError):
        model_noise.parse_comparator_noise("")
    with pytest.raises(NoiseError):
        model_noise.parse_output_noise("ngspice crashed\n")


# ---- Decks ------------------------------------------------------------------------

def test_decks_name_their_inputs_and_no_lib_call():
    for deck in (model_noise.output_noise_deck("H.spice", "N.spice"),
                 model_noise.comparator_noise_deck("H.spice", "N.spice")):
        assert ".include H.spice" in deck and ".include N.spice" in deck
        assert ".lib" not in deck
        assert "set num_threads=1" in deck
        assert "reltol=1e-4" in deck
        assert "klu" not in deck.lower().replace("klu breaks", "")
