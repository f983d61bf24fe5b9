# ------------------------------------------------------------------------------
# test_buffer_ac.py  Tests of the buffer phase-margin post script
# ------------------------------------------------------------------------------
import pytest

from redacmeas import buffer_ac
from redacmeas.buffer_ac import MarginError, cases, figures, read_margins


def write_margins(path, margins, extra=()):
    lines = [f"{level} {state} {load} {value}" for (level, state, load), value in margins.items()]
    path.write_text("\n".join(list(lines) + list(extra)) + "\n")
    return path


def flat(value=70.0):
    return {case: value for case in cases()}


# Known answers

def test_least_margin_is_taken(tmp_path):
    margins = flat()
    margins[("lev400m", "hold", "sh_out")] = 61.25
    result = figures(read_margins(write_margins(tmp_path / "pm.dat", margins)))
    assert result["pm_deg"] == 61.25
    assert result["pm_400m_hold"] == 61.25
    assert result["pm_sh_out_deg"] == 61.25
    assert result["pm_400m_track"] == 70.0
    assert result["pm_c10p_deg"] == 70.0


def test_negative_margin_is_kept(tmp_path):
    margins = flat()
    margins[("lev12m", "track", "c4p")] = -12.5
    margins[("lev12m", "track", "c10p")] = 80.0
    result = figures(read_margins(write_margins(tmp_path / "pm.dat", margins)))
    assert result["pm_deg"] == -12.5
    assert result["pm_12m_track"] == -12.5


def test_zero_and_placeholder_values_are_real(tmp_path):
    margins = flat(90.0)
    margins[("lev800m", "track", "sh_track")] = 0.0
    margins[("lev800m", "hold", "sh_hold")] = -1.0
    assert figures(read_margins(write_margins(tmp_path / "pm.dat", margins)))["pm_deg"] == -1.0


# Unequal values in both orders

@pytest.mark.parametrize("first, second", [(55.5, 72.0), (72.0, 55.5)])
def test_order_does_not_matter(tmp_path, first, second):
    margins = flat(100.0)
    margins[("lev12m", "hold", "c4p")] = first
    margins[("lev12m", "hold", "c14p")] = second
    result = figures(read_margins(write_margins(tmp_path / "pm.dat", margins)))
    assert result["pm_deg"] == 55.5
    assert result["pm_12m_hold"] == 55.5


@pytest.mark.parametrize("first, second", [(-3.0, 64.0), (64.0, -3.0)])
def test_order_with_a_negative_margin(tmp_path, first, second):
    margins = flat(100.0)
    keys = [("lev400m", "track", "sh_track"), ("lev800m", "hold", "sh_out")]
    margins[keys[0]] = first
    margins[keys[1]] = second
    assert figures(read_margins(write_margins(tmp_path / "pm.dat", margins)))["pm_deg"] == -3.0


# Missing or garbled input

def test_missing_file_fails(tmp_path):
    with pytest.raises(MarginError):
        read_margins(tmp_path / "absent.dat")


def test_empty_file_fails(tmp_path):
    path = tmp_path / "pm.dat"
    path.write_text("")
    with pytest.raises(MarginError):
        read_margins(path)


def test_missing_case_fails(tmp_path):
    margins = flat()
    del margins[("lev800m", "track", "sh_out")]
    with pytest.raises(MarginError, match="lev800m track sh_out"):
        read_margins(write_margins(tmp_path / "pm.dat", margins))


@pytest.mark.parametrize("text", ["failed", "nan", "inf", "-", "6O.1"])
def test_garbled_value_fails(tmp_path, text):
    margins = flat()
    path = write_margins(tmp_path / "pm.dat", {k: v for k, v in margins.items() if k != ("lev12m", "track", "c4p")},
                         [f"lev12m track c4p {text}"])
    with pytest.raises(MarginError):
        read_margins(path)


@pytest.mark.parametrize("line", ["lev12m track c4p", "lev12m track c4p 60 61", "lev5m track c4p 60", "12m track c4p 60",
                                  "lev12m idle c4p 60", "lev12m track c2p 60"])
def test_garbled_line_fails(tmp_path, line):
    with pytest.raises(MarginError):
        read_margins(write_margins(tmp_path / "pm.dat", flat(), [line]))


def test_repeated_case_fails(tmp_path):
    with pytest.raises(MarginError, match="twice"):
        read_margins(write_margins(tmp_path / "pm.dat", flat(), ["lev400m hold c10p 65"]))


def test_command_exit_codes(tmp_path, capsys):
    good = write_margins(tmp_path / "good.dat", flat(66.0))
    assert buffer_ac.main([str(good)]) == 0
    assert "pm_deg = 66" in capsys.readouterr().out
    assert buffer_ac.main([str(tmp_path / "absent.dat")]) == 1
    assert buffer_ac.main([]) == 2
