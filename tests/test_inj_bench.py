import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import inj  # noqa: E402
from risinj.netlist import reference_pwl  # noqa: E402

ENV = {"header": "header.spice", "netlist": "cells.spice", "vdd": 1.8, "text": ".subckt sky130_fd_sc_hd__inv_1"}


def control_lines(text):
    return text[text.index(".control"):].splitlines()


def test_single_run_deck_keeps_its_form():
    text = inj.deck("free", ENV, 4, 0.0, [3e-9, 7e-9], False, 10e-9, inj.FREE_PROBES)
    assert ".option method=trap klu" in text.splitlines()
    lines = control_lines(text)
    assert [line for line in lines if line.startswith("tran")] == ["tran 5e-12 1e-08 0 5e-12"]
    assert "reset" not in lines
    assert lines[-3:] == ["quit", ".endc", ".end"]


def test_shared_deck_resets_before_each_later_run():
    later = [3.125e-9 + 4e-9 * k for k in range(5)]
    text = inj.deck("lock0", ENV, 4, 0.01, [3e-9 + 4e-9 * k for k in range(5)], True, 19.5e-9, inj.LOCK_PROBES,
                    [("other0", later, 19.6e-9)], inj.SOLVER)
    assert f".option method=trap klu {inj.SOLVER}" in text.splitlines()
    lines = control_lines(text)
    first = lines.index("wrdata wave.txt " + " ".join(inj.LOCK_PROBES))
    assert lines[first + 1:first + 6] == [
        "destroy all", "reset", f"alter @vref[pwl] = [ {reference_pwl(later, inj.REF_PERIOD, 1.8, 19.6e-9)} ]",
        "tran 5e-12 1.96e-08 0 5e-12", "wrdata other0.txt " + " ".join(inj.LOCK_PROBES)]


def probe_wave(detune, pulses):
    # a tank detuned by detune from 4 GHz and one 40 ps injection pulse every reference cycle
    time = np.arange(0.0, 3e-9 + pulses * inj.REF_PERIOD + 1e-9, 2e-12)
    tank = 0.4 * np.sin(2 * np.pi * (inj.TARGET + detune) * time)
    gate = np.zeros_like(time)
    for k in range(pulses):
        start = 3e-9 + k * inj.REF_PERIOD
        gate += np.clip(np.minimum(time - start, start + 50e-12 - time) / 10e-12, 0.0, 1.0)
    return {"time": time, "v(tank_p)": 0.6 + tank / 2, "v(tank_n)": 0.6 - tank / 2, "v(inj_g)": 1.8 * gate}


@pytest.mark.parametrize("detune", [1e6, -1e6])
def test_probe_reads_the_detuning_and_its_sign(detune):
    found, locked, errors = inj.probe(probe_wave(detune, inj.PROBE_CYCLES), 1.8)
    assert found == pytest.approx(detune, abs=0.02e6)
    assert locked
    assert len(errors) == inj.PROBE_CYCLES


def test_probe_refuses_a_slip_and_too_few_pulses():
    _, locked, _ = inj.probe(probe_wave(2e6, inj.PROBE_CYCLES), 1.8)
    assert not locked
    with pytest.raises(inj.BenchError):
        inj.probe(probe_wave(1e6, inj.PROBE_CYCLES - 1), 1.8)


def test_probe_as_long_as_a_point_reads_its_first_pulses():
    short = inj.probe(probe_wave(-1.3e6, inj.PROBE_CYCLES), 1.8)
    long = inj.probe(probe_wave(-1.3e6, inj.SETTLE_CYCLES + inj.FFT_CYCLES + 1), 1.8)
    assert long[0] == pytest.approx(short[0], abs=1.0)
    assert long[1] == short[1]
    assert np.allclose(long[2], short[2], rtol=0, atol=1e-15)


def test_probe_serves_as_the_lowest_point_only_inside_its_range():
    assert inj.probe_point([(0.01, -1.3, True)]) == (0.01, pytest.approx(-1.3e6))
    assert inj.probe_point([(0.01, -2.9, True)]) == (0.01, pytest.approx(-2.9e6))
    assert inj.probe_point([(0.01, -0.6, True)]) is None
    assert inj.probe_point([(0.01, -3.4, True)]) is None
    assert inj.probe_point([(0.01, -1.3, False)]) is None
    # a second probe sits near the centre, and the first did not hold lock
    assert inj.probe_point([(0.01, -6.0, False), (0.05, -1.3, True)]) is None


def locked_wave(detune, pulses):
    wave = probe_wave(detune, pulses)
    flat = np.full_like(wave["time"], 0.6)
    wave.update({"v(vs_p)": flat + 0.02, "v(vs_n)": flat, "v(pol)": 0.0 * flat})
    return wave


def test_lock_check_spans_two_windows():
    # 0.5 MHz moves the error by 0.5 ps a cycle, so 1.5 ps over cycles 15 to 18
    count = inj.OTHER_SETTLE + inj.OTHER_CYCLES + 1
    figures = inj.locked_figures(locked_wave(0.5e6, count), 1.8, False, inj.OTHER_SETTLE, inj.OTHER_CYCLES)
    assert figures["drift"] == pytest.approx(1.5e-12, abs=0.05e-12)
    assert figures["held"] == pytest.approx(0.02, abs=1e-6)
    assert figures["detune"] == pytest.approx(0.5e6, abs=0.02e6)
    # 3 MHz would pass over the two-cycle window alone (3 ps) but not over four cycles (9 ps)
    with pytest.raises(inj.BenchError):
        inj.locked_figures(locked_wave(3e6, count), 1.8, False, inj.OTHER_SETTLE, inj.OTHER_CYCLES)
