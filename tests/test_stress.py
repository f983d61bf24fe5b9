# ------------------------------------------------------------------------------
# test_stress.py  Tests of the device voltage measurement
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from redacmeas import stress
from redacmeas.waves import WaveError


def write_raw(path, names, data):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {data.shape[0]}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data.astype("<f8").tobytes())
    return path


def nets(vectors):
    return lambda net: net


def test_raw_round_trip(tmp_path):
    data = np.array([[0.0, 1.0, 2.0], [1e-6, 1.5, 2.5]])
    vectors = stress.load_raw(write_raw(tmp_path / "a.raw", ["time", "v(a)", "xtop.b"], data))
    assert vectors["a"] == pytest.approx([1.0, 1.5])
    assert vectors["xtop.b"] == pytest.approx([2.0, 2.5])


def test_raw_rejects_missing_garbled_and_short(tmp_path):
    with pytest.raises(WaveError):
        stress.load_raw(tmp_path / "absent.raw")
    (tmp_path / "text.raw").write_text("Title: x\nValues:\n0 1\n")
    with pytest.raises(WaveError):
        stress.load_raw(tmp_path / "text.raw")
    path = write_raw(tmp_path / "short.raw", ["time", "a"], np.zeros((4, 2)))
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(WaveError):
        stress.load_raw(path)


def test_nmos_terminals_and_forward_body():
    vectors = {"d": np.array([0.0, 1.9]), "g": np.array([2.6, 0.0]),
               "s": np.array([0.8, 0.0]), "b": np.array([0.0, 0.2])}
    result = stress.device_stress(vectors, lambda net: net, ("x1", "sky130_fd_pr__nfet_01v8", "d", "g", "s", "b"))
    assert result["vgs"] == pytest.approx(1.8)
    assert result["vgd"] == pytest.approx(2.6)
    assert result["vds"] == pytest.approx(1.9)
    assert result["forward"] == pytest.approx(0.2)


def test_pmos_forward_has_the_other_sign():
    vectors = {"d": np.array([1.0, 1.0]), "g": np.array([0.0, 0.0]),
               "s": np.array([1.8, 1.8]), "b": np.array([1.5, 1.5])}
    result = stress.device_stress(vectors, lambda net: net, ("x1", "sky130_fd_pr__pfet_01v8", "d", "g", "s", "b"))
    assert result["forward"] == pytest.approx(0.3)


def test_missing_net_fails():
    with pytest.raises(WaveError):
        stress.device_stress({}, lambda net: net, ("x1", "sky130_fd_pr__nfet_01v8", "d", "g", "s", "b"))


def test_worst_in_both_orders():
    for items in ([("thin", 1.2, "a"), ("thin", 2.1, "b")], [("thin", 2.1, "b"), ("thin", 1.2, "a")]):
        assert stress.worst_of(items)["thin"] == (2.1, "b")
    # every value negative: the worst is still a real one
    assert stress.worst_of([("forward", -0.5, "a"), ("forward", -0.7, "b")])["forward"] == (-0.5, "a")
