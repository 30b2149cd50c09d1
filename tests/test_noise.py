import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from meas import MeasurementError
from noise_post import device_noise, ktc_v2, read_printout, split_negative

CASES = Path(__file__).parent / "cases"


def test_devices_without_their_parts():
    devices = device_noise(read_printout(CASES / "noise_totals.txt"))
    assert sorted(devices) == [
        "onoise_total.m.x1.xbias.xreference.msky130_fd_pr__nfet_g5v0d10v5",
        "onoise_total.m.x1.xcore.x7.msky130_fd_pr__nfet_g5v0d10v5",
        "onoise_total_r.x1.xbias.xfilter_r.rbody",
        "onoise_total_rsig",
    ]
    positive, negative, count = split_negative(devices)
    assert positive == pytest.approx(3.001e-9, rel=1e-9)
    assert negative == pytest.approx(-1e-12, rel=1e-9)
    assert count == 1


def test_ktc_of_one_picofarad():
    assert math.sqrt(ktc_v2(1e-12, 25)) == pytest.approx(64.16e-6, rel=1e-3)
    assert ktc_v2(2e-12, 25) == pytest.approx(ktc_v2(1e-12, 25) / 2)
    with pytest.raises(MeasurementError, match="must be positive"):
        ktc_v2(-1e-12, 25)


def test_large_negative_share_fails():
    with pytest.raises(MeasurementError, match="more than 1%"):
        split_negative({"onoise_total_ra": 1e-9, "onoise_total.m.x1.xb": -2e-11})
    with pytest.raises(MeasurementError, match="no positive"):
        split_negative({"onoise_total.m.x1.xb": -2e-11})


def test_total_that_does_not_add_up_fails():
    totals = read_printout(CASES / "noise_totals.txt")
    totals["onoise_total"] *= 2
    with pytest.raises(MeasurementError, match="add up"):
        device_noise(totals)
    del totals["onoise_total"]
    with pytest.raises(MeasurementError, match="onoise_total is absent"):
        device_noise(totals)


@pytest.mark.parametrize("name, message", [
    ("noise_totals_garbled.txt", "line 12 has a non-numeric value"),
    ("noise_totals_nan.txt", "line 12 has -nan"),
    ("no_such_printout.txt", "printout is missing"),
    ("empty.txt", "printout is empty"),
    ("small.txt", "line 1 is not `name = value`"),
])
def test_bad_printout_fails(name, message):
    with pytest.raises(MeasurementError, match=message):
        read_printout(CASES / name)


def test_absent_scalar_fails():
    with pytest.raises(MeasurementError, match="noise_hold_pf is absent"):
        read_printout(CASES / "noise_totals.txt", ["noise_hold_pf"])
