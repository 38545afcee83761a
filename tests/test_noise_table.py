import math

import pytest

from design import noise_table

FET = "onoise.m.xdut.xres1.xmab.msky130_fd_pr__nfet_01v8"
RES = "onoise_r.xdut.xgm.xrd"


def vectors_text(fet=3e-6, res=4e-6, total_out=5e-6, total_in=5e-8):
    lines = ["frequency = (  2.499000e+06\t2.500000e+06\t2.501000e+06\t)",
             f"inoise_spectrum = (  1e-7\t{total_in}\t1e-7\t)",
             "input_nv = 5.0e+01",
             f"onoise_spectrum = (  1e-5\t{total_out}\t1e-5\t)",
             f"{FET} = (  1e-9\t{fet}\t1e-9\t)",
             f"{FET}.id = (  1e-9\t{math.sqrt(fet ** 2 - 1e-12)}\t1e-9\t)",
             f"{FET}.1overf = (  1e-9\t1e-6\t1e-9\t)",
             f"{RES}.rbody = (  1e-9\t{res}\t1e-9\t)",
             f"{RES}.rbody_thermal = (  1e-9\t{res}\t1e-9\t)",
             f"{RES}.rbody_1overf = (  0\t0\t0\t)",
             f"{RES}.rhead = (  0\t0\t0\t)",
             "onoise_rsp = (  0\t0\t0\t)",
             "onoise_rsp_thermal = (  0\t0\t0\t)"]
    return "\n".join(lines) + "\n"


def write(tmp_path, text):
    path = tmp_path / "devices.txt"
    path.write_text(text)
    return str(path)


def test_devices_are_referred_to_the_input(tmp_path):
    vectors = noise_table.read_vectors(write(tmp_path, vectors_text().replace("\t)", "\n\t)")))
    devices, total, gain = noise_table.device_noise(vectors)
    assert gain == pytest.approx(100.0)
    assert total == pytest.approx(5e-8)
    assert devices["xdut.xres1.xmab"][0] == pytest.approx(3e-8)
    assert devices["xdut.xres1.xmab"][1] == pytest.approx(1e-8)
    assert devices["xdut.xgm.xrd"][0] == pytest.approx(4e-8)
    assert devices["rsp"][0] == 0.0
    assert set(devices) == {"xdut.xres1.xmab", "xdut.xgm.xrd", "rsp"}


def test_devices_that_do_not_add_up_fail(tmp_path):
    vectors = noise_table.read_vectors(write(tmp_path, vectors_text(fet=6e-6)))
    with pytest.raises(noise_table.TableError):
        noise_table.device_noise(vectors)


def test_missing_or_garbled_output_fails(tmp_path):
    with pytest.raises(noise_table.TableError):
        noise_table.read_vectors(str(tmp_path / "absent.txt"))
    with pytest.raises(noise_table.TableError):
        noise_table.read_vectors(write(tmp_path, vectors_text().replace("inoise_spectrum", "inoise_other")))
    with pytest.raises(noise_table.TableError):
        noise_table.read_vectors(write(tmp_path, vectors_text() + "onoise_rsn = ( 1e-9 nan? )\n"))
    with pytest.raises(noise_table.TableError):
        noise_table.read_vectors(write(tmp_path, vectors_text()[:-20]))


def test_groups_add_up_to_the_total():
    devices = {"xdut.xres1.xma": (3e-8, 1e-8), "xdut.xres1.xmb": (4e-8, 0.0), "xdut.xgm.xm1": (1e-8, 0.0),
               "xdut.xdac1.xmt": (2e-8, 0.0)}
    names = {"xres1": "resonator1", "xgm": "gm_input", "xdac1": "dac1"}
    rows = noise_table.group(devices, lambda p: noise_table.block_of(p, names))
    assert [row[0] for row in rows] == ["resonator1", "dac1", "gm_input"]
    assert rows[0][1] == pytest.approx(5e-8)
    assert rows[0][3] == 2
    total = noise_table.rss(v for v, _ in devices.values())
    assert noise_table.rss(row[1] for row in rows) == pytest.approx(total)
    reversed_rows = noise_table.group(dict(reversed(list(devices.items()))),
                                      lambda p: noise_table.block_of(p, names))
    assert reversed_rows == rows


NETLIST = """
.subckt stage vdd vss a1p b1p bias
Xpair x a1p vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
Xcas b1p vc x vss sky130_fd_pr__nfet_01v8 w=1 l=1
Xup a1p pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
Xcc b1p pg sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xrg pg bias vss sky130_fd_pr__res_high_po w=1 l=10
Xdiode bias bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
Xvc vc vc vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends stage
.subckt top vdd vss vinp
xst vdd vss a1p b1p nb stage
.ends top
xdut vdd 0 vinp top
rsp src vinp 500
"""


def test_nodes_follow_channels_and_gates():
    subcircuits, top = noise_table.read_subcircuits([NETLIST])
    flat = noise_table.flatten(subcircuits, top)
    index = noise_table.net_index(flat)
    inside = "xdut.xst."
    node = {path: noise_table.node_of(path, flat, index, inside) for path in flat}
    assert node["xdut.xst.xpair"] == "b1"
    assert node["xdut.xst.xcas"] == "b1"
    assert node["xdut.xst.xup"] == "a1"
    assert node["xdut.xst.xrg"] == "a1"
    assert node["xdut.xst.xvc"] == "b1"
    assert node["rsp"] == "in"
    assert noise_table.block_of("rsp", {}) == "source"


def test_table_replaces_only_between_the_markers():
    text = f"head\n{noise_table.BEGIN}\nold\n{noise_table.END}\ntail\n"
    out = noise_table.replace_between(text, "new\n")
    assert out == f"head\n{noise_table.BEGIN}\nnew\n{noise_table.END}\ntail\n"
    with pytest.raises(noise_table.TableError):
        noise_table.replace_between("no markers\n", "new\n")
    with pytest.raises(noise_table.TableError):
        noise_table.replace_between(text + noise_table.BEGIN, "new\n")


def test_deck_asks_for_each_device():
    text = noise_table.per_device_deck("header.spice", "cells.spice", 15, 14, None)
    assert "vsig lin 3 2.499e6 2.501e6 1\n" in text
    assert text.index("print line all > devices.txt") < text.index(".endc")
