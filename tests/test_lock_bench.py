import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import lock  # noqa: E402
from lock import Bench, BenchError, Waves  # noqa: E402

REF = 4e-9
OUT = REF / 16
VDD = 1.8
START = 1e-9
RECEIVER = 0.2e-9
PFD_OFFSET = 5e-12


class FakeWave:
    """Edges and levels of a deck run, made up from edge lists."""

    def __init__(self, feedback_lead, slope_v_per_s, down_extra, skip_cycle=None, stop=70e-9):
        self.time = np.arange(0.0, stop, 5e-12)
        ref = START + REF * np.arange(int((stop - START) / REF) + 1)
        refc = ref + RECEIVER
        self.named = {"v(ref)": ref, "v(xdut.refc)": refc, "v(xdut.fb_i)": refc + PFD_OFFSET - feedback_lead}
        out = START + 40e-12 + OUT * np.arange(int((stop - START) / OUT))
        if skip_cycle is not None:
            cycle = ref[skip_cycle]
            out = np.delete(out, np.nonzero(out > cycle + 1e-12)[0][3])
        self.out = out
        phase = np.mod(self.time - refc[0], REF)
        up = np.where(phase < 100e-12, VDD, 0.0)
        down = np.where(phase < 100e-12 + down_extra, VDD, 0.0)
        self.data = {"v(xdut.up)": up, "v(xdut.dn)": down}
        self.slope = slope_v_per_s

    def edges(self, name, rising=True):
        return self.named[name]

    def output(self):
        return self.out

    def control(self):
        return -0.1 + self.slope * self.time


def deck_bench(main, twin):
    bench = Bench(Path("."), "header", "netlist", VDD, "tt", 1)
    bench.pfd_offset = PFD_OFFSET
    bench.waves["deck_acq"], bench.waves["deck_acq_zero"] = main, twin
    return bench


def test_deck_acquisition_known():
    bench = deck_bench(FakeWave(30e-12, -40e3, 30e-12), FakeWave(0.0, 0.0, 0.0))
    assert bench.judge_deck_acquisition()
    assert bench.figures["deck_acq_placed_error_ps"] == pytest.approx(-30.0, abs=0.01)
    assert bench.figures["deck_acq_twin_placed_error_ps"] == pytest.approx(0.0, abs=0.01)
    assert bench.figures["deck_acq_up_minus_down_ps"] == pytest.approx(-30.0, abs=1.0)
    assert bench.figures["deck_acq_control_mv_per_us"] == pytest.approx(-40.0, rel=1e-6)
    assert bench.figures["deck_acq_count_min"] == bench.figures["deck_acq_count_max"] == 16


def test_deck_acquisition_wrong_sign():
    bench = deck_bench(FakeWave(30e-12, 40e3, 30e-12), FakeWave(0.0, 0.0, 0.0))
    assert not bench.judge_deck_acquisition()
    assert bench.figures["deck_acq_sign_ok"] == 0
    # the pump's pulses the wrong way round fail it too
    bench = deck_bench(FakeWave(30e-12, -40e3, -30e-12), FakeWave(0.0, 0.0, 0.0))
    assert not bench.judge_deck_acquisition()


@pytest.mark.parametrize("slipped", ["main", "twin"])
def test_deck_acquisition_slip_in_either_run(slipped):
    runs = {"main": FakeWave(30e-12, -40e3, 30e-12, skip_cycle=6 if slipped == "main" else None),
            "twin": FakeWave(0.0, 0.0, 0.0, skip_cycle=6 if slipped == "twin" else None)}
    bench = deck_bench(runs["main"], runs["twin"])
    assert not bench.judge_deck_acquisition()
    assert bench.figures["deck_acq_count_min"] == 15
    assert bench.figures["deck_acq_twin_count_min"] == (15 if slipped == "twin" else 16)


def test_missing_run_names_its_reason():
    waves = Waves({"settle_acq": "settle_acq (exit 1, see ngspice.log)"})
    with pytest.raises(BenchError, match="exit 1"):
        waves["settle_acq"]
    with pytest.raises(BenchError, match="no run deck_acq"):
        waves["deck_acq"]


def test_failed_part_fails_alone():
    bench = Bench(Path("."), "header", "netlist", VDD, "tt", 1)

    def broken():
        raise lock.PlacementError("no pad edge")

    bench.attempt("settle_acq", broken)
    bench.judged("settle_acq", lambda: True)
    bench.judged("settle_inj", lambda: True)
    bench.judged("deck_acq", lambda: False)
    assert bench.results == {"settle_acq": False, "settle_inj": True, "deck_acq": False}
    assert "no pad edge" in bench.failures["settle_acq"]
    # a missing wave fails its part by its reason, and the next part is still judged
    bench.judged("deck_inj_rising", lambda: bench.waves["deck_inj_rising"])
    bench.judged("deck_inj_falling", lambda: True)
    assert bench.results["deck_inj_rising"] is False and bench.results["deck_inj_falling"] is True
    assert "no run deck_inj_rising" in bench.failures["deck_inj_rising"]
