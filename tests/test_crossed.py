import pytest

from design import crossed

LINE = ("startup ff_085C_1v62: reference_ok=1, settle_us=0.72464..8.583, ratio=1..1\n"
        "Not a sign-off. Schematic of bias\n")


def test_figures_and_ranges_are_read():
    figures = crossed.parse("startup", "ff_085C_1v62", LINE)
    assert figures["settle_us"] == (0.72464, 8.583)
    assert figures["ratio"] == (1.0, 1.0)


def test_a_range_printed_high_first_is_ordered():
    figures = crossed.parse("loop", "ss_n40C_1v98", "loop ss_n40C_1v98: pulse_error_pct=0.9..0.3\n")
    assert figures["pulse_error_pct"] == (0.3, 0.9)


def test_bounds_catch_each_side():
    assert crossed.verdict("startup", {"settle_us": (1.0, 8.6), "ratio": (0.99, 1.01)}) == "met"
    assert "settle_us" in crossed.verdict("startup", {"settle_us": (1.0, 21.0), "ratio": (1.0, 1.0)})
    assert "ratio" in crossed.verdict("startup", {"settle_us": (1.0, 2.0), "ratio": (0.5, 1.0)})
    assert "q" in crossed.verdict("resonator1", {"code": (3, 3), "centre_error_pct": (0.5, 0.5), "q": (-40, -40)})
    assert crossed.verdict("resonator1", {"code": (3, 3), "centre_error_pct": (1.4, 1.4), "q": (30, 30)}) == "met"


def test_a_missing_figure_is_a_miss():
    assert "missing" in crossed.verdict("noise", {})


def test_garbled_or_absent_output_fails():
    with pytest.raises(crossed.CrossedError):
        crossed.parse("startup", "ff_085C_1v62", "startup ff_085C_1v62: settle_us=fast\n")
    with pytest.raises(crossed.CrossedError):
        crossed.parse("startup", "ff_085C_1v62", "bench failed: ngspice stopped\n")
