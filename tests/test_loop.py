import dataclasses
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from risinj import loop as loop_module  # noqa: E402
from risinj.loop import (F_TARGET, HARMONIC, Loop, LoopParams, Pins, Status, crossover,  # noqa: E402
                         pll_open_loop, tracking_gain, tracking_open_loop)

CASES = Path(__file__).resolve().parent / "cases"
HAND = CASES / "loop_hand_tt.toml"


def hand(**changes):
    return dataclasses.replace(LoopParams.load(HAND), **changes)


# parameter file

def test_hand_file_loads():
    params = LoopParams.load(HAND)
    assert params.beta == 0.28
    assert params.track_gm[1] == pytest.approx(992e-9)
    assert len(params.frequency) == 3 and len(params.frequency[0]) == 8


def test_save_and_load_give_the_same(tmp_path):
    params = LoopParams.load(HAND)
    params.save(tmp_path / "params.toml")
    assert LoopParams.load(tmp_path / "params.toml") == params


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="no parameter file"):
        LoopParams.load(tmp_path / "none.toml")


def test_garbled_file_fails():
    with pytest.raises(ValueError):
        LoopParams.load(CASES / "loop_garbled.toml")


def test_missing_field_fails(tmp_path):
    text = "\n".join(line for line in HAND.read_text().splitlines() if not line.startswith("beta"))
    (tmp_path / "params.toml").write_text(text)
    with pytest.raises(ValueError, match="beta"):
        LoopParams.load(tmp_path / "params.toml")


def test_field_of_wrong_type_fails(tmp_path):
    text = HAND.read_text().replace("beta = 0.28", 'beta = "0.28"')
    (tmp_path / "params.toml").write_text(text)
    with pytest.raises(ValueError, match="beta"):
        LoopParams.load(tmp_path / "params.toml")


def test_short_frequency_table_fails():
    params = LoopParams.load(HAND)
    with pytest.raises(ValueError, match="frequency"):
        dataclasses.replace(params, frequency=params.frequency[:2])


def test_unknown_field_fails(tmp_path):
    (tmp_path / "params.toml").write_text(HAND.read_text() + "kvco = 1.0\n")
    with pytest.raises(ValueError, match="unknown"):
        LoopParams.load(tmp_path / "params.toml")


# injection

@pytest.mark.parametrize("error", [2e-12, -2e-12])
def test_pulse_shrinks_small_error_by_one_minus_beta(error):
    loop = Loop(hand(strobe_delay=0.0, switch_pull=0.0))
    loop.place(0.0, error)
    loop.run(Pins(inj_en=1), 1)
    assert loop.error == pytest.approx((1 - 0.28) * error, rel=2e-3)


def test_error_follows_beta():
    loop = Loop(hand(strobe_delay=0.0, switch_pull=0.0, beta=0.14,
                     curve_after=[before * 0.86 for before in hand().curve_before]))
    loop.place(0.0, 2e-12)
    loop.run(Pins(inj_en=1), 1)
    assert loop.error == pytest.approx(0.86 * 2e-12, rel=2e-3)


def test_injection_settles_at_the_drift_over_beta():
    # with a straight curve, 3.99 ps of tank delay and pull a cycle gives d / beta before each pulse
    loop = Loop(hand(curve_after=[before * 0.72 for before in hand().curve_before]))
    loop.place(0.0, 0.0)
    loop.run(Pins(inj_en=1), 80)
    drift = 3.99e-12
    assert loop.error == pytest.approx(drift / 0.28, rel=0.01)


def test_polarity_changes_on_a_half_cycle_slip():
    loop = Loop(hand())
    loop.place(0.0, 0.0)
    first = loop.step(Pins()).pol
    loop.detuning_hz = 2e6
    polarities = {loop.step(Pins()).pol for _ in range(10)}
    assert polarities == {0, 1} and first in polarities


# status

def test_window_flags_follow_vtune_p():
    loop = Loop(hand())
    loop.place(0.30, 0.0)
    status = loop.step(Pins())
    assert (status.vt_hi, status.vt_lo, status.trk_hi, status.trk_lo) == (1, 0, 0, 0)
    loop.place(-0.90, 0.0)
    status = loop.step(Pins())
    assert (status.vt_hi, status.vt_lo, status.trk_hi, status.trk_lo) == (0, 1, 0, 1)


def test_preset_puts_control_at_vcm():
    loop = Loop(hand())
    loop.place(0.5, 0.0)
    loop.step(Pins(lf_preset=1))
    assert loop.control == 0.0


def test_bad_pins_fail():
    loop = Loop(hand())
    with pytest.raises(ValueError):
        loop.step(Pins(band=8))
    with pytest.raises(ValueError):
        loop.step(Pins(gm_sel=4))


# closed loops in time

def test_pll_pulls_to_4ghz_and_holds_lock_smp():
    loop = Loop(hand())
    loop.place(0.2, 0.0)
    loop.theta = 4.0
    pins = Pins(pump_en=1)
    for _ in range(200):
        loop.step(pins)
    samples = {loop.step(pins).lock_smp for _ in range(32)}
    assert samples == {1}
    # the table holds the frequency between strobes, and every strobe delays the tank
    lag = LoopParams.load(HAND).strobe_delay
    assert loop.frequency_at(loop.charge_control, 4) == pytest.approx(F_TARGET * (1 + lag / 4e-9), abs=1e3)
    # the divided edge on the reference edge, less the strobe's delay that follows it
    divided = loop.theta % HARMONIC
    assert min(divided, HARMONIC - divided) == pytest.approx(lag * F_TARGET, abs=1e-3)


def test_tracking_moves_detuning_toward_balance():
    loop = Loop(hand(strobe_delay=0.0, switch_pull=0.0, detector_offset=0.0))
    loop.detuning_hz = 3e6
    loop.place(0.0, 0.0)
    pins = Pins(inj_en=1, pump_en=1, mode_trk=1)
    for _ in range(1500):
        loop.step(pins)
    assert loop.frequency_at(loop.control, 4) == pytest.approx(F_TARGET, abs=0.05e6)


# small-signal loops

def test_pll_crossover_against_hand_value():
    # above the filter zero Icp Kvco R C1 / (C1 + C2) / (2 pi N) = 2.71 MHz at 147 MHz/V
    params = hand()
    frequency, margin = crossover(lambda f: pll_open_loop(params, 147e6, f))
    assert frequency == pytest.approx(2.71e6, rel=0.08)
    assert 50 < margin < 65


def test_tracking_crossover_against_hand_value():
    # below the zero the loop is G Kvco / (s Ct): 100.7 kHz at 147 MHz/V
    params = hand()
    assert tracking_gain(params) == pytest.approx(4.606e-14, rel=1e-3)
    frequency, _ = crossover(lambda f: tracking_open_loop(params, 147e6, f))
    assert frequency == pytest.approx(100.7e3, rel=0.05)


@pytest.mark.parametrize("scale", [2.0, 0.5])
def test_tracking_crossover_follows_g_kvco(scale):
    # |G Kvco Z| = 1 with |Z| = sqrt((1 + (w R C1)^2)) / (w Ct) for C2 << C1
    params = hand()
    base, _ = crossover(lambda f: tracking_open_loop(params, 147e6, f))
    moved, _ = crossover(lambda f: tracking_open_loop(params, 147e6, f, scale=scale))
    gk = scale * tracking_gain(params) * 147e6
    omega = 2 * math.pi * moved
    law = gk * math.sqrt(1 + (omega * params.filter_r * params.filter_c1) ** 2) / (
        params.filter_c1 + params.filter_c2)
    assert law / (2 * math.pi) == pytest.approx(moved, rel=0.03)
    assert moved / base == pytest.approx(scale, rel=0.12)


def test_crossover_of_a_gain_that_never_crosses_fails():
    with pytest.raises(ValueError):
        crossover(lambda f: 10.0 + 0j)


def test_status_fields_are_the_ports():
    assert [item.name for item in dataclasses.fields(Status)] == ["vt_hi", "vt_lo", "trk_hi", "trk_lo",
                                                                  "lock_smp", "pol"]
    assert [item.name for item in dataclasses.fields(Pins)] == ["en", "band", "lf_preset", "pump_en",
                                                                "mode_trk", "inj_en", "gm_sel"]


def test_fast_track_matches_the_step_model():
    slow, fast = Loop(hand()), Loop(hand())
    for loop in (slow, fast):
        loop.detuning_hz = 1.5e6
        loop.place(0.1, 20e-12)
    slow.run(Pins(inj_en=1, pump_en=1, mode_trk=1), 2000)
    fast.track(2000, 4)
    assert fast.theta == pytest.approx(slow.theta, abs=1e-9)
    assert fast.control == pytest.approx(slow.control, abs=1e-9)
    assert fast.slips == slow.slips


def test_fast_track_counts_cycles_past_the_tracking_limit():
    loop = Loop(hand())
    loop.place(0.9, 0.0)
    assert loop.track(10, 4) == 10


def _both_tracks(monkeypatch, setup, cycles, **options):
    compiled, python = Loop(hand()), Loop(hand())
    for loop in (compiled, python):
        setup(loop)
    assert loop_module._compiled_track() is not None, "no C compiler built track.c"
    flagged = [compiled.track(cycles, 4, **options)]
    monkeypatch.setattr(loop_module, "_compiled_track", lambda: None)
    flagged.append(python.track(cycles, 4, **options))
    return compiled, python, flagged


@pytest.mark.parametrize("detuning", [1.5e6, -12e6])
def test_compiled_track_gives_the_same_doubles(monkeypatch, detuning):
    def setup(loop):
        loop.detuning_hz = detuning
        loop.place(0.1, 20e-12)

    compiled, python, flagged = _both_tracks(monkeypatch, setup, 3000)
    assert (compiled.theta, compiled.q, compiled.u, compiled.held) == (python.theta, python.q, python.u, python.held)
    assert (compiled.state, compiled.slips, compiled.cycles) == (python.state, python.slips, python.cycles)
    assert flagged[0] == flagged[1]


def test_compiled_track_slips_and_flags_as_the_python_loop(monkeypatch):
    def setup(loop):
        loop.detuning_hz = 60e6
        loop.place(0.9, 0.0)

    compiled, python, flagged = _both_tracks(monkeypatch, setup, 2000)
    assert python.slips > 0 and flagged[1] > 0
    assert (compiled.slips, compiled.state, flagged[0]) == (python.slips, python.state, flagged[1])
    assert compiled.theta == python.theta


def test_compiled_track_follows_the_temperature(monkeypatch):
    def setup(loop):
        loop.place(-0.2, 5e-12)

    compiled, python, flagged = _both_tracks(monkeypatch, setup, 1234, temperature=lambda index: -40 + index * 0.1,
                                             refresh=100)
    assert compiled.temperature == python.temperature == pytest.approx(-40 + 1200 * 0.1)
    assert (compiled.theta, compiled.q, compiled.u) == (python.theta, python.q, python.u)
    assert flagged[0] == flagged[1]


def test_curve_that_folds_back_fails():
    params = hand()
    after = list(params.curve_after)
    after[6] = after[4]
    with pytest.raises(ValueError, match="curve_after"):
        dataclasses.replace(params, curve_after=after)
