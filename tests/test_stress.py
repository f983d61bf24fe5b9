# ------------------------------------------------------------------------------
# test_stress.py  Tests of the device voltage measurement
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from redacmeas import stress
from redacmeas.waves import WaveError

CELLS = """\
.subckt redac_driver VDDA VSSA PD
X0 VSSA PD mid VSSA sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X1 mid VSSA sky130_fd_pr__cap_mim_m3_1 l=14 w=14
Cw0 mid VSSA 1f
.ends redac_driver
.subckt redac_sh VDDA VSSA HLD
xa   hb HLD VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 $ pull-up
+ ad=0.1 as=0.1
.ends redac_sh
"""

RUN = """\
* run at ff
.subckt redac_top VDDA VSSA PDA HLD
xdriver VDDA VSSA PDA redac_driver
xsh VDDA VSSA HLD redac_sh
.ends redac_top
xtop vdda 0 pda hld redac_top
"""


def write_raw(path, names, data):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {data.shape[0]}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data.astype("<f8").tobytes())
    return path


def pulses(time, *spans):
    return np.where(np.any([(time >= a) & (time < b) for a, b in spans], axis=0), 1.8, 0.0)


def scenario(time):
    """Cold wake-up, search, a frame, power-down, warm wake-up and a frame."""
    vectors = {"time": time, "vdda": np.full_like(time, 1.8)}
    vectors["pda"] = pulses(time, (0, 10), (60, 70))
    for name in ("csmp", "cmpclk"):
        vectors[name] = pulses(time, (15, 20))
    for name, span in {"preg": (22, 24), "prer": (24, 26), "drvh": (26, 28), "drvl": (28, 30),
                       "trk": (32, 34), "hld": (34, 58)}.items():
        vectors[name] = pulses(time, span, (span[0] + 50, span[1] + 50 if name != "hld" else 99))
    vectors["done"] = pulses(time, (98, 101))
    return vectors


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


def test_nmos_terminals_forward_body_and_times():
    vectors = {"time": np.array([0.0, 1.0]), "d": np.array([0.0, 1.9]), "g": np.array([2.6, 0.0]),
               "s": np.array([0.8, 0.0]), "b": np.array([0.0, 0.2])}
    result = stress.device_stress(vectors, lambda net: net, ("x1", "sky130_fd_pr__nfet_01v8", "d", "g", "s", "b"))
    assert result["vgs"] == pytest.approx((1.8, 0.0))
    assert result["vgd"] == pytest.approx((2.6, 0.0))
    assert result["vds"] == pytest.approx((1.9, 1.0))
    assert result["forward"] == pytest.approx((0.2, 1.0))


def test_pmos_forward_has_the_other_sign():
    vectors = {"time": np.array([0.0, 1.0]), "d": np.array([1.0, 1.0]), "g": np.array([0.0, 0.0]),
               "s": np.array([1.8, 1.8]), "b": np.array([1.5, 1.5])}
    result = stress.device_stress(vectors, lambda net: net, ("x1", "sky130_fd_pr__pfet_01v8", "d", "g", "s", "b"))
    assert result["forward"][0] == pytest.approx(0.3)


def test_missing_net_fails():
    with pytest.raises(WaveError):
        stress.device_stress({"time": np.zeros(2)}, lambda net: net,
                             ("x1", "sky130_fd_pr__nfet_01v8", "d", "g", "s", "b"))


def test_worst_in_both_orders():
    for items in ([("vds", 1.2, "a"), ("vds", 2.1, "b")], [("vds", 2.1, "b"), ("vds", 1.2, "a")]):
        assert stress.worst_of(items)["vds"] == (2.1, "b")
    # every value negative: the worst is still a real one
    assert stress.worst_of([("forward", -0.5, "a"), ("forward", -0.7, "b")])["forward"] == (-0.5, "a")


def test_devices_from_the_simulated_netlists(tmp_path):
    (tmp_path / "cells.spice").write_text(CELLS)
    (tmp_path / "run.sp").write_text(RUN)
    blocks = stress.block_devices(tmp_path)
    devices, name = blocks["xdriver"]
    assert devices == [("x0", "sky130_fd_pr__nfet_01v8", "vssa", "pd", "mid", "vssa")]
    assert [name(net) for net in ("vssa", "pd", "mid")] == ["0", "pda", "xtop.xdriver.mid"]
    devices, name = blocks["xsh"]
    assert [device[0] for device in devices] == ["xa"]
    assert name("hld") == "hld"


def test_block_without_devices_or_netlist_fails(tmp_path):
    (tmp_path / "run.sp").write_text(RUN)
    with pytest.raises(WaveError):
        stress.block_devices(tmp_path)
    (tmp_path / "cells.spice").write_text(CELLS.replace("sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__cap_mim_m3_1"))
    with pytest.raises(WaveError):
        stress.block_devices(tmp_path)


def test_record_with_every_event_passes():
    time = np.linspace(0, 100, 10001)
    record = stress.check_record(scenario(time))
    assert record["t_down_us"] == pytest.approx(60e6, rel=1e-3)
    assert record["t_warm_us"] == pytest.approx(70e6, rel=1e-3)


@pytest.mark.parametrize("missing", ["drvh", "drvl", "preg", "prer", "trk", "hld", "csmp", "cmpclk"])
def test_record_without_an_event_fails(missing):
    time = np.linspace(0, 100, 10001)
    vectors = scenario(time)
    vectors[missing] = np.zeros_like(time)
    with pytest.raises(WaveError):
        stress.check_record(vectors)


def test_record_without_warm_wake_up_or_end_fails():
    time = np.linspace(0, 100, 10001)
    vectors = scenario(time)
    vectors["pda"] = pulses(time, (0, 10), (60, 101))
    with pytest.raises(WaveError):
        stress.check_record(vectors)
    vectors = scenario(time)
    vectors["done"] = np.zeros_like(time)
    with pytest.raises(WaveError):
        stress.check_record(vectors)
