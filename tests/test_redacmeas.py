# ------------------------------------------------------------------------------
# test_redacmeas.py  Tests of the bench measurements
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from redacmeas import conv, supply, wakeup
from redacmeas.waves import LSB_VOLTS, WaveError, average, load_wrdata, rising_edges

FRAME = 250e-6
MARK = 1e-6


def write_wrdata(path, time, columns):
    data = np.column_stack([array for column in columns for array in (time, column)])
    np.savetxt(path, data)
    return path


def conv_record(levels, search_level=0.0, droop=0.0):
    """Staircase output with one marker at the end of each frame, each level
    falling at droop volts per second from the start of its frame."""
    start = 1.5e-3
    time = np.arange(0, start + len(levels) * FRAME + 20e-6, 0.5e-6)
    out = np.full_like(time, search_level)
    mark = np.zeros_like(time)
    for frame, level in enumerate(levels):
        begin = start + frame * FRAME
        inside = (time >= begin) & (time < begin + FRAME)
        out[inside] = level - droop * (time[inside] - begin)
        end = begin + FRAME
        mark[(time >= end - MARK) & (time < end)] = 1.8
    out[time < 20e-6] = 0.0
    done = np.where(time > start + len(levels) * FRAME, 1.8, 0.0)
    wake = np.where(time > 10e-6, 1.8, 0.0)
    return time, [out, mark, done, wake]


def ideal_levels(gain=1.0, error_511=0.0, error_512=0.0, nodelay_step=1.0):
    lsb = gain * LSB_VOLTS
    levels = []
    for frame, code in enumerate(conv.FRAME_CODES):
        level = code * lsb
        if frame < conv.NODELAY_FROM:
            level += {511: error_511, 512: error_512}.get(code, 0.0) * lsb
        elif code == 512:
            level = 511 * lsb + nodelay_step * lsb
        levels.append(level)
    return levels


# ---- Waveform helpers ---------------------------------------------------------

def test_rising_edges_interpolates():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 0.0, 1.0, 1.0, 0.0])
    assert rising_edges(time, value, 0.25) == pytest.approx([1.25])


def test_average_of_a_ramp():
    time = np.linspace(0, 1, 101)
    assert average(time, 2 * time, 0.25, 0.75) == pytest.approx(1.0)


def test_load_rejects_wrong_columns(tmp_path):
    path = write_wrdata(tmp_path / "a.dat", np.arange(5.0), [np.zeros(5)])
    with pytest.raises(WaveError):
        load_wrdata(path, ["out", "mark"])


def test_load_rejects_missing_file(tmp_path):
    with pytest.raises(WaveError):
        load_wrdata(tmp_path / "absent.dat", ["out"])


def test_load_rejects_garbled_file(tmp_path):
    path = tmp_path / "garbled.dat"
    path.write_text("0 1\n1e-6 abc\n")
    with pytest.raises(WaveError):
        load_wrdata(path, ["out"])


# ---- Conversion bench ---------------------------------------------------------

def test_conv_ideal_staircase(tmp_path):
    time, columns = conv_record(ideal_levels())
    result = conv.figures(write_wrdata(tmp_path / "conv.dat", time, columns))
    assert result["gain"] == pytest.approx(1.0, abs=1e-9)
    assert result["inl4_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert result["dnl_mid_abs_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert result["out_512_mv"] == pytest.approx(512 * LSB_VOLTS * 1e3)


def test_conv_gain_catches_factor_two(tmp_path):
    time, columns = conv_record(ideal_levels(gain=0.5))
    result = conv.figures(write_wrdata(tmp_path / "conv.dat", time, columns))
    assert result["gain"] == pytest.approx(0.5, abs=1e-9)


def test_conv_dnl_sign_gives_magnitude(tmp_path):
    for error, expected in ((0.3, 0.3), (-0.3, 0.3)):
        time, columns = conv_record(ideal_levels(error_512=error))
        result = conv.figures(write_wrdata(tmp_path / "conv.dat", time, columns))
        assert result["dnl_mid_abs_lsb"] == pytest.approx(expected, abs=1e-6)


def test_conv_inl_worst_in_both_orders(tmp_path):
    cases = [(0.7, 0.2), (0.2, 0.7)]
    for error_511, error_512 in cases:
        time, columns = conv_record(ideal_levels(error_511=error_511, error_512=error_512))
        result = conv.figures(write_wrdata(tmp_path / "conv.dat", time, columns))
        assert result["inl4_lsb"] == pytest.approx(0.7, abs=1e-6)


def test_conv_nodelay_step(tmp_path):
    time, columns = conv_record(ideal_levels(nodelay_step=2.2))
    result = conv.figures(write_wrdata(tmp_path / "conv.dat", time, columns))
    assert result["dnl_mid_nodelay_lsb"] == pytest.approx(1.2, abs=1e-6)
    assert result["dnl_mid_abs_lsb"] == pytest.approx(0.0, abs=1e-6)


def test_conv_reads_second_conversion_at_end_of_hold(tmp_path):
    # The first conversion of each pair is 0.5 LSB high and every level droops
    # 0.3 LSB over its frame, so reading the first of a pair, or reading earlier
    # in the hold, moves every figure below by more than the tolerance.
    droop = 0.3 * LSB_VOLTS / FRAME
    levels = ideal_levels(error_511=0.2, error_512=-0.1)
    levels = [level + (0.5 * LSB_VOLTS if frame % 2 == 0 else 0.0) for frame, level in enumerate(levels)]
    time, columns = conv_record(levels, droop=droop)
    result = conv.figures(write_wrdata(tmp_path / "conv.dat", time, columns))

    def read(frame):
        return levels[frame] - droop * (FRAME - MARK)

    step = (read(3) - read(1)) / (1008 - 16)
    tolerance = 0.01 * LSB_VOLTS
    assert result["out_16_mv"] == pytest.approx(read(1) * 1e3, abs=tolerance * 1e3)
    assert result["out_1008_mv"] == pytest.approx(read(3) * 1e3, abs=tolerance * 1e3)
    assert result["out_511_mv"] == pytest.approx(read(5) * 1e3, abs=tolerance * 1e3)
    assert result["out_512_mv"] == pytest.approx(read(7) * 1e3, abs=tolerance * 1e3)
    assert result["dnl_mid_abs_lsb"] == pytest.approx(abs((read(7) - read(5)) / step - 1), abs=0.01)
    assert result["step_rise_lsb"] == pytest.approx(0.5, abs=0.01)
    assert result["step_fall_lsb"] == pytest.approx(0.5, abs=0.01)


def test_conv_output_during_search(tmp_path):
    time, columns = conv_record(ideal_levels(), search_level=0.004)
    result = conv.figures(write_wrdata(tmp_path / "conv.dat", time, columns))
    assert result["out_search_max_mv"] == pytest.approx(4.0)


def test_conv_rejects_missing_frames(tmp_path):
    time, columns = conv_record(ideal_levels()[:-1])
    with pytest.raises(WaveError):
        conv.figures(write_wrdata(tmp_path / "conv.dat", time, columns))


def test_conv_rejects_unfinished_run(tmp_path):
    time, columns = conv_record(ideal_levels())
    columns[2] = np.zeros_like(time)
    with pytest.raises(WaveError):
        conv.figures(write_wrdata(tmp_path / "conv.dat", time, columns))


def test_conv_command_fails_on_missing_file(tmp_path):
    assert conv.main([str(tmp_path / "absent.dat")]) == 1


# ---- Wake-up bench ------------------------------------------------------------

def wakeup_record(settle, final=0.7875):
    time = np.arange(0, 1.2e-3, 0.5e-6)
    wake = np.where((time > 10e-6) & (time < 300e-6), 1.8, 0.0)
    wake[time > 400e-6] = 1.8
    out = np.where(time > 400e-6, final * (1 - np.exp(-(time - 400e-6) / 10e-6)), 0.0)
    out[time > 400e-6 + settle] = final
    mark = np.zeros_like(time)
    for end in (650e-6, 900e-6, 1150e-6):
        mark[(time >= end - MARK) & (time < end)] = 1.8
    done = np.where(time > 1.16e-3, 1.8, 0.0)
    return time, [out, mark, done, wake]


def test_wakeup_settle_time(tmp_path):
    time, columns = wakeup_record(settle=200e-6)
    result = wakeup.figures(write_wrdata(tmp_path / "w.dat", time, columns))
    # an exponential of 10 us reaches 0.5 LSB of 787.5 mV after 10 us * ln(2016)
    assert result["t_settle_us"] == pytest.approx(10 * np.log(0.7875 / (0.5 * LSB_VOLTS)), abs=0.6)


def test_wakeup_late_step_counts(tmp_path):
    time, columns = wakeup_record(settle=200e-6)
    columns[0][(time > 550e-6) & (time < 560e-6)] -= 0.002
    result = wakeup.figures(write_wrdata(tmp_path / "w.dat", time, columns))
    assert result["t_settle_us"] == pytest.approx(160.0, abs=1.0)


def test_wakeup_rejects_single_wake(tmp_path):
    time, columns = wakeup_record(settle=200e-6)
    columns[3] = np.where(time > 10e-6, 1.8, 0.0)
    with pytest.raises(WaveError):
        wakeup.figures(write_wrdata(tmp_path / "w.dat", time, columns))


def test_wakeup_rejects_output_not_discharged(tmp_path):
    # A macro that never powered down keeps OUT at its final value
    time, columns = wakeup_record(settle=200e-6)
    columns[0][(time > 300e-6) & (time <= 400e-6)] = 0.7875
    with pytest.raises(WaveError):
        wakeup.figures(write_wrdata(tmp_path / "w.dat", time, columns))


# ---- Supply bench -------------------------------------------------------------

def test_supply_average_over_frames(tmp_path):
    time = np.arange(0, 1.3e-3, 0.1e-6)
    idda = np.where((time % FRAME) < 5e-6, 100e-6, 20e-6)
    iref = np.full_like(time, 0.1e-6)
    mark = np.zeros_like(time)
    for end in np.arange(FRAME, 1.3e-3, FRAME):
        mark[(time >= end - MARK) & (time < end)] = 1.8
    result = supply.figures(write_wrdata(tmp_path / "s.dat", time, [idda, iref, mark]))
    assert result["i_analog_ua"] == pytest.approx(20 + 80 * 5 / 250 + 0.1, rel=2e-3)
    assert result["i_reference_ua"] == pytest.approx(0.1, rel=1e-6)


def test_supply_rejects_short_record(tmp_path):
    time = np.arange(0, 300e-6, 0.1e-6)
    with pytest.raises(WaveError):
        supply.figures(write_wrdata(tmp_path / "s.dat", time, [time * 0, time * 0, time * 0]))
