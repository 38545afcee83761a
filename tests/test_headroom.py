import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "bench"))

import common  # noqa: E402
import headroom  # noqa: E402


def test_margins_and_verdicts():
    margin, verdict = headroom.judge("xdut.xres1.xm1", False, 0.9, 0.6, 0.25, 0.3, 40e-6, 1e-6)
    assert margin == pytest.approx(-0.05)
    assert verdict == "TRIODE"
    margin, verdict = headroom.judge("xdut.xres1.xmp", False, -0.9, -0.6, -0.5, -0.2, -40e-6, 1e-6)
    assert margin == pytest.approx(0.3)
    assert verdict == "ok"
    assert headroom.judge("xdut.xres1.xm1", False, 0.9, 0.6, 0.33, 0.3, 40e-6, 1e-6)[1] == "edge"
    assert headroom.judge("xdut.xdac1.xmsn", False, 1.6, 0.6, 0.01, 0.3, 40e-6, 0.15e-6)[1] == "switch"
    assert headroom.judge("xdut.xdac1.xmt1", True, 0.7, 0.6, 0.05, 0.1, 40e-6, 4e-6)[1] == "self-cascode"
    assert headroom.judge("xdut.xres1.xm1", False, 0.1, 0.6, 0.05, 0.1, 1e-12, 1e-6)[1] == "off"
    assert headroom.judge("xdut.xcmp.xm1", False, 0.9, 0.6, 0.05, 0.3, 40e-6, 1e-6)[1] == "not judged"


def test_self_cascode_is_found():
    lower = {"d": "x", "g": "g", "s": "0", "b": "0"}
    upper = {"d": "out", "g": "g", "s": "x", "b": "0"}
    other = {"d": "out2", "g": "h", "s": "x2", "b": "0"}
    fets = [lower, upper, other]
    assert headroom.self_cascoded(lower, fets)
    assert not headroom.self_cascoded(upper, fets)
    assert not headroom.self_cascoded(other, fets)


def test_log_with_missing_devices_fails(tmp_path):
    devices = [("xdut.xres1.xm1", "sky130_fd_pr__nfet_01v8", False), ("xdut.xres1.xm2", "sky130_fd_pr__nfet_01v8", False)]
    log = tmp_path / "run.log"
    states = "".join(f"state {s} 0.9 0.3\n" for s in headroom.STATES)
    log.write_text(states + "device 0 0.9 0.6 0.4 0.2 4e-05 1e-06\n")
    with pytest.raises(common.BenchError):
        headroom.read_log(str(log), devices)
    log.write_text(states + "device 0 0.9 0.6 0.4 0.2 4e-05 1e-06\ndevice 1 0.8 0.6 0.3 0.2 4e-05 1e-06\n")
    found_states, values = headroom.read_log(str(log), devices)
    assert found_states["a1"] == (0.9, 0.3)
    assert values[1][2] == pytest.approx(0.3)
