import pytest

from ensub.twostage import StaError, parse_arrivals

REPORT = """Warning: two_stage.v line 1, module sky130_fd_sc_hd__conb_1 not found.
ARRIVAL rise mid 0.079233
ARRIVAL rise out 0.259959
ARRIVAL fall mid 0.039449
ARRIVAL fall out 0.203204
"""


def test_arrivals_read():
    arrivals = parse_arrivals(REPORT)
    assert arrivals[("rise", "out")] == pytest.approx(0.259959)
    assert arrivals[("fall", "mid")] == pytest.approx(0.039449)
    assert len(arrivals) == 4


@pytest.mark.parametrize("garbled", [
    "",
    REPORT.replace("ARRIVAL fall out 0.203204\n", ""),
    REPORT.replace("0.203204", "INF"),
    REPORT.replace("0.203204", "0.2o3204"),
    REPORT + "ARRIVAL rise out 0.259959\n",
    REPORT.replace("fall out", "fall u2/Z"),
    "Error: cannot read file build/lib/ensub__tt_025C_1v80.lib.\n",
])
def test_garbled_report_raises(garbled):
    with pytest.raises(StaError):
        parse_arrivals(garbled)
