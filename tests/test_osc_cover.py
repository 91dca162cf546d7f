import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))

from risinj.tuning import TuningError, summarize  # noqa: E402

VTUNES = (-0.30, -0.13, 0.0, 0.13, 0.30)


def linear_table(centres, kvco=0.145, order=1):
    """Straight tuning lines, kvco in GHz per differential volt."""
    rows = []
    for band, centre in enumerate(centres):
        for vtune in VTUNES:
            rows.append((band, vtune, centre + kvco * 2 * vtune))
    return rows if order > 0 else rows[::-1]


CENTRES = [3.80 + 0.058 * band for band in range(8)]


def test_known_table():
    figures = summarize(linear_table(CENTRES))
    # tracking limit reaches 0.145 * 0.60 = 0.087 GHz beyond the end centres
    assert figures["cover_low_ghz"] == pytest.approx(3.80 - 0.087, abs=1e-9)
    assert figures["cover_high_ghz"] == pytest.approx(3.80 + 7 * 0.058 + 0.087, abs=1e-9)
    # window half-span 0.145 * 0.26 = 0.0377 GHz each side, so overlap is 2 * 0.0377 - 0.058
    assert figures["overlap_min_pct"] == pytest.approx(100 * (0.0754 - 0.058) / 0.058, abs=1e-6)
    assert figures["kvco_mhz_per_v"] == pytest.approx(145.0, rel=1e-9)
    assert figures["band_4g"] == 3
    assert figures["f_center_ghz"] == pytest.approx(3.974)


def test_band_order_does_not_matter():
    forward = summarize(linear_table(CENTRES))
    backward = summarize(linear_table(CENTRES, order=-1))
    # a bank whose higher code lowers the frequency gives the same figures
    flipped = summarize([(7 - band, vtune, freq) for band, vtune, freq in linear_table(CENTRES)])
    for key in ("cover_low_ghz", "cover_high_ghz", "overlap_min_pct", "kvco_mhz_per_v"):
        assert backward[key] == pytest.approx(forward[key])
        assert flipped[key] == pytest.approx(forward[key])
    assert flipped["band_4g"] == 4


def test_negative_gain_reads_negative():
    figures = summarize(linear_table(CENTRES, kvco=-0.145))
    assert figures["kvco_mhz_per_v"] == pytest.approx(-145.0)


def test_gap_breaks_coverage_and_overlap_goes_negative():
    centres = [3.60, 3.70, 3.80, 4.00, 4.07, 4.14]
    figures = summarize(linear_table(centres, kvco=0.07))
    # each band reaches 0.07 * 0.60 = 0.042 GHz either side, so 3.80 and 4.00 do not meet
    assert figures["cover_low_ghz"] == pytest.approx(3.958)
    assert figures["cover_high_ghz"] == pytest.approx(4.182)
    # the window reaches only 0.0182 GHz either side, short of the 0.07 GHz step
    assert figures["overlap_min_pct"] == pytest.approx(100 * (0.0364 - 0.07) / 0.07)


def test_single_band_coverage_is_judged_against_its_neighbours():
    centres = [3.70, 4.00, 4.30]
    figures = summarize(linear_table(centres))
    assert figures["cover_low_ghz"] == pytest.approx(4.0 - 0.087)
    assert figures["overlap_min_pct"] < 0


def test_target_outside_every_band():
    with pytest.raises(TuningError):
        summarize(linear_table([3.0, 3.05, 3.1]))


@pytest.mark.parametrize("damage", ["missing_point", "nan", "text", "short_row", "one_band", "duplicate"])
def test_garbled_table_raises(damage):
    rows = linear_table(CENTRES)
    if damage == "missing_point":
        rows = [row for row in rows if not (row[0] == 3 and row[1] == 0.13)]
    elif damage == "nan":
        rows[7] = (rows[7][0], rows[7][1], math.nan)
    elif damage == "text":
        rows[7] = (rows[7][0], rows[7][1], "4.0 GHz")
    elif damage == "short_row":
        rows[7] = (rows[7][0], rows[7][1])
    elif damage == "one_band":
        rows = [row for row in rows if row[0] == 3]
    elif damage == "duplicate":
        rows.append(rows[0])
    with pytest.raises(TuningError):
        summarize(rows)
