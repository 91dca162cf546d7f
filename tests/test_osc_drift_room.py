import csv
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "model"))

from risinj import tuning  # noqa: E402
from risinj.tuning import TuningError  # noqa: E402

# oscillator bench table of the 2.5 nH tank at tt (schematic)
CASE = os.path.join(HERE, "cases", "osc_tuning_tt.csv")


def summarize(rows):
    # the table was measured with the tracking limits at vcm +-0.42 V
    return tuning.summarize(rows, limit=0.42)


def measured():
    with open(CASE) as handle:
        return [(row["band"], row["vtune"], row["freq"]) for row in csv.DictReader(handle)]


def test_measured_table():
    figures = summarize(measured())
    assert figures["band_4g"] == 4
    # band 4: 3.97663 - 3.91071 GHz below the window, 4.12779 - 4.05855 GHz above it
    assert figures["drift_room_low_mhz"] == pytest.approx(65.92, abs=1e-6)
    assert figures["drift_room_high_mhz"] == pytest.approx(69.24, abs=1e-6)


def test_row_order_and_band_numbering():
    rows = measured()
    forward = summarize(rows)
    backward = summarize(rows[::-1])
    flipped = summarize([(7 - int(band), vtune, freq) for band, vtune, freq in rows])
    for figures in (backward, flipped):
        assert figures["drift_room_low_mhz"] == pytest.approx(forward["drift_room_low_mhz"])
        assert figures["drift_room_high_mhz"] == pytest.approx(forward["drift_room_high_mhz"])
    assert flipped["band_4g"] == 3


def test_negative_gain_keeps_the_sides():
    # the same curves mirrored in the control: the lower-frequency side is now at +0.42 V
    mirrored = summarize([(band, -float(vtune), freq) for band, vtune, freq in measured()])
    assert mirrored["kvco_mhz_per_v"] < 0
    assert mirrored["drift_room_low_mhz"] == pytest.approx(65.92, abs=1e-6)
    assert mirrored["drift_room_high_mhz"] == pytest.approx(69.24, abs=1e-6)


def test_folding_curve_reads_negative():
    rows = [row for row in measured() if not (row[0] == "4" and float(row[1]) == 0.42)]
    rows.append(("4", "+0.42", "4.0500"))
    assert summarize(rows)["drift_room_high_mhz"] == pytest.approx(-8.55, abs=1e-6)


@pytest.mark.parametrize("damage", ["missing_limit", "garbled_edge"])
def test_garbled_home_band_raises(damage):
    rows = measured()
    if damage == "missing_limit":
        rows = [row for row in rows if not (row[0] == "4" and float(row[1]) == -0.42)]
    else:
        rows = [(band, vtune, "4.0x" if band == "4" and float(vtune) == 0.13 else freq) for band, vtune, freq in rows]
    with pytest.raises(TuningError):
        summarize(rows)
