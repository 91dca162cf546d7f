import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import pwr  # noqa: E402
from pwr import (PowerError, cycle_means, kit_pins, logic_lines, logic_ports, metered_top,  # noqa: E402
                 powers, read_wave, settling, window_edges, window_mean)

CASES = ROOT / "tests/cases"
REF = 4e-9
VDD = 1.8


def uneven_time(stop, seed=3):
    steps = np.random.default_rng(seed).uniform(2e-12, 9e-12, int(stop / 4e-12))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def pulses(time, start=1.3e-9, width=0.5e-9, low=2e-3, high=5e-3, period=REF):
    """A current of low, high for width after each edge, plus a ripple that averages out over a period."""
    phase = np.mod(time - start, period)
    return np.where(phase < width, high, low) + 0.4e-3 * np.sin(2 * np.pi * phase / period)


PULSE_MEAN = 2e-3 + 3e-3 * 0.5 / 4


def test_cycle_mean_known():
    time = uneven_time(50e-9)
    edges = window_edges(1.3e-9 + REF * np.arange(13), REF, 8, time[-1])
    assert len(edges) == 9
    assert window_mean(time, pulses(time), edges) == pytest.approx(PULSE_MEAN, rel=2e-3)
    assert cycle_means(time, pulses(time), edges) == pytest.approx(np.full(8, PULSE_MEAN), rel=2e-3)


def test_cycle_mean_twice_the_current():
    time = uneven_time(50e-9)
    edges = window_edges(1.3e-9 + REF * np.arange(13), REF, 8, time[-1])
    assert window_mean(time, 2 * pulses(time), edges) == pytest.approx(2 * PULSE_MEAN, rel=2e-3)


def test_wrong_period_caught():
    time = uneven_time(50e-9)
    with pytest.raises(PowerError, match="apart"):
        window_edges(1.3e-9 + 3.3e-9 * np.arange(14), REF, 8, time[-1])
    with pytest.raises(PowerError, match="apart"):
        window_edges(1.3e-9 + REF * np.arange(13), 2 * REF, 4, time[-1])
    with pytest.raises(PowerError, match="apart"):
        window_edges(1.3e-9 + REF * np.arange(13), 1.02 * REF, 8, time[-1])


@pytest.mark.parametrize("late", [False, True])
def test_one_bad_cycle_in_either_place(late):
    edges = list(1.3e-9 + REF * np.arange(10))
    index = 8 if late else 2
    edges[index] += 0.2e-9
    with pytest.raises(PowerError, match="apart"):
        window_edges(edges, REF, 8, 60e-9)


def test_window_outside_the_run():
    time = uneven_time(20e-9)
    with pytest.raises(PowerError, match="edges in the run"):
        window_edges(1.3e-9 + REF * np.arange(13), REF, 8, time[-1])
    with pytest.raises(PowerError, match="leaves the run"):
        cycle_means(time, pulses(time), 1.3e-9 + REF * np.arange(-1, 4))


@pytest.mark.parametrize("edges", [[1e-9, 5e-9, 5e-9, 9e-9], [1e-9, np.nan, 9e-9], [9e-9, 5e-9, 1e-9]])
def test_garbled_edges(edges):
    with pytest.raises(PowerError):
        window_edges(edges, REF, 2, 20e-9)


def block_data(sign_a=1.0, sign_supply=1.0):
    time = uneven_time(40e-9)
    block_a = pulses(time)
    block_b = pulses(time, start=2.1e-9, width=1e-9, low=1e-3, high=1.5e-3)
    node = VDD - 0.2 * (block_a + block_b)
    return {"time": time, "i(vsup)": -sign_supply * (block_a + block_b), "v(vdd)": node,
            "i(va)": sign_a * block_a, "i(vb)": block_b}


def test_blocks_add_up_to_the_supply():
    data = block_data()
    edges = window_edges(1.3e-9 + REF * np.arange(10), REF, 8, data["time"][-1])
    total, shares = powers(data, VDD, "i(vsup)", "v(vdd)", {"a": "i(va)", "b": "i(vb)"}, edges)
    b_mean = 1e-3 + 0.5e-3 * 1e-9 / REF
    assert total == pytest.approx(VDD * (PULSE_MEAN + b_mean), rel=2e-3)
    assert shares["a"] > shares["b"] > 0
    assert shares["a"] == pytest.approx(VDD * PULSE_MEAN, rel=0.01)
    assert sum(shares.values()) == pytest.approx(total, rel=0.01)


def test_a_missing_block_is_caught():
    data = block_data()
    edges = window_edges(1.3e-9 + REF * np.arange(10), REF, 8, data["time"][-1])
    with pytest.raises(PowerError, match="add up"):
        powers(data, VDD, "i(vsup)", "v(vdd)", {"a": "i(va)"}, edges)


def test_swapped_signs_are_caught():
    edges = window_edges(1.3e-9 + REF * np.arange(10), REF, 8, 40e-9)
    with pytest.raises(PowerError, match="add up"):
        powers(block_data(sign_a=-1), VDD, "i(vsup)", "v(vdd)", {"a": "i(va)", "b": "i(vb)"}, edges)
    with pytest.raises(PowerError, match="sign"):
        powers(block_data(sign_supply=-1), VDD, "i(vsup)", "v(vdd)", {"a": "i(va)", "b": "i(vb)"}, edges)


@pytest.mark.parametrize("rise", [0.05, -0.05])
def test_settling_sign(rise):
    time = uneven_time(40e-9)
    current = pulses(time) * (1 + rise * (time > 21.3e-9))
    edges = window_edges(1.3e-9 + REF * np.arange(10), REF, 8, time[-1])
    assert settling(time, current, edges) == pytest.approx(rise, rel=0.01)


def test_wave_read():
    data = read_wave(CASES / "pwr_wave.txt", ["time", "v(ref)", "i(vsup)"])
    assert data["i(vsup)"] == pytest.approx([-1e-3] * 3)


@pytest.mark.parametrize("name, names", [("pwr_wave_missing.txt", ["time"]), ("pwr_wave_garbled.txt", ["time"]),
                                         ("pwr_wave.txt", ["time", "i(v.xdut.vi_osc)"])])
def test_wave_missing_or_garbled(name, names):
    with pytest.raises(PowerError):
        read_wave(CASES / name, names)


def test_metered_top_meters_every_block():
    text = (ROOT / "spice/risinj.spice").read_text()
    metered, ammeters = metered_top(text)
    placed = [line for line in pwr.joined(text) if line[0] in "xX"]
    assert len(ammeters) == len(placed)
    assert {"osc", "cml_buf", "bias", "ref_div4"} <= set(ammeters)
    for line in pwr.joined(metered):
        tokens = line.split()
        if tokens[0].startswith("vi_"):
            assert tokens[1] == "vdd" and tokens[2] == f"vdd_{tokens[0][3:]}" and tokens[3] == "0"
        elif not tokens[0].startswith(".subckt"):
            assert "vdd" not in tokens
    assert metered.count(".subckt risinj_pwr vdd vss ref out_p") == 1


@pytest.mark.parametrize("text, message", [
    (".subckt risinj vdd vss a\nxa a vdd vss inv\nra a vdd 1k\n.ends\n", "without"),
    (".subckt risinj vdd vss a\nxa a vdd vss inv\nxb a vdd vss inv\n.ends\n", "twice"),
    (".subckt other vdd vss a\nxa a vdd vss inv\n.ends\n", "0 definitions"),
    (".subckt risinj vdd vss a\nxa a vdd vss inv\n", "no .ends"),
])
def test_metered_top_garbled(text, message):
    with pytest.raises(PowerError, match=message):
        metered_top(text)


KIT = """.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
m1 Q D VGND VNB nmos
.ends
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
m1 Y A VGND VNB nmos
.ends
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
m1 Y A VGND VNB nmos
.ends
"""


def test_logic_ports_from_the_cells():
    roles, cells = logic_ports((CASES / "pwr_logic.spice").read_text(), kit_pins(KIT))
    assert roles["clk"] == "clock" and roles["rst_n"] == "reset_low"
    assert roles["VPWR"] == "supply" and roles["VGND"] == "ground"
    assert {port for port, role in roles.items() if role == "status"} == set(pwr.STATUS_PORTS)
    assert roles["inj_en"] == roles["band[0]"] == "output"
    assert roles["addr[0]"] == roles["we"] == "input"
    assert cells == {"sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__inv_1"}

    lines, taken = logic_lines(roles, VDD)
    assert lines[0] == "vi_logic vdd vdd_logic 0"
    nodes = lines[1].split()[1:-1]
    assert nodes[0] == "clk_ctrl" and nodes[-2:] == ["vdd_logic", "0"]
    assert taken == {"clk_ctrl", *pwr.STATUS_PORTS}
    assert any(line.startswith("vlogic_rst_n ") and "pwl" in line for line in lines)
    assert any(line.startswith("vlogic_addr_0_ ") for line in lines)
    assert not any(line.startswith("vlogic_inj_en ") for line in lines)


@pytest.mark.parametrize("old, new, message", [
    (" pol addr[0]", " addr[0]", "takes no pol"),
    ("sky130_fd_sc_hd__inv_1\n", "my_inv\n", "not a kit cell"),
    ("s0 VGND VGND VPWR VPWR n5", "s0 VGND VGND VPWR n5", "pins"),
    (" VPWR VGND\n", " VGND\n", "supply"),
    (".ends risinj_ctrl", "", "no .ends"),
])
def test_logic_ports_garbled(old, new, message):
    text = (CASES / "pwr_logic.spice").read_text()
    assert old in text
    with pytest.raises(PowerError, match=message):
        logic_ports(text.replace(old, new, 1), kit_pins(KIT))


def test_logic_renamed_onto_its_own_cells():
    text = pwr.renamed((CASES / "pwr_logic.spice").read_text(), {"sky130_fd_sc_hd__nand2_1"}, "__sized")
    lines = text.splitlines()
    assert lines[0].startswith(".subckt risinj_ctrl clk ")
    assert "X6 we n3 VGND VGND VPWR VPWR band[0] sky130_fd_sc_hd__nand2_1__sized" in lines
    assert "X0 clk vt_hi rst_n VGND VGND VPWR VPWR s0 sky130_fd_sc_hd__dfrtp_1" in lines
    assert sum(line.endswith("__sized") for line in lines) == 5


def test_replay_keeps_the_waveform():
    time = np.arange(0, 20e-9, 5e-12)
    value = np.clip((np.mod(time, 4e-9) - 1e-9) / 60e-12, 0, 1) * VDD
    value[np.mod(time, 4e-9) > 3e-9] = 0.0
    lines = pwr.replay("refc", time, value, 100)
    assert lines[0].startswith("vrefc refc_src 0 pwl(") and lines[-1] == "rrefc refc_src refc 100"
    numbers = " ".join(line.lstrip("+") for line in lines[1:-1]).rstrip(")").split()
    points = np.array(numbers, dtype=float).reshape(-1, 2)
    assert len(points) < len(time) / 10
    assert np.max(np.abs(np.interp(time, points[:, 0], points[:, 1]) - value)) < 2e-3


@pytest.mark.parametrize("value", [np.array([0.0, np.nan, 1.8]), np.array([0.0, 1.8])])
def test_replay_garbled(value):
    with pytest.raises(PowerError):
        pwr.replay("refc", np.array([0.0, 1e-9, 2e-9]), value, 100)


def test_logic_run_replaces_the_stand_in_clock_load():
    total, shares = pwr.with_logic(10.0, {"osc": 9.0, "ref_div4": 1.0}, {"ref_div4": 1.5, "logic": 0.25})
    assert total == pytest.approx(10.75)
    assert shares == {"osc": 9.0, "ref_div4": 1.5, "logic": 0.25}
    assert sum(shares.values()) == pytest.approx(total)


@pytest.mark.parametrize("shares, run", [({"osc": 9.0}, {"ref_div4": 1.5, "logic": 0.25}),
                                         ({"ref_div4": 1.0}, {"logic": 0.25}),
                                         ({"ref_div4": 1.0, "logic": 0.1}, {"ref_div4": 1.5, "logic": 0.25})])
def test_logic_run_garbled(shares, run):
    with pytest.raises(PowerError):
        pwr.with_logic(10.0, shares, run)


def test_deck_on_the_metered_top(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q\n.ends\n")
    bench = pwr.Bench(tmp_path, tmp_path / "header.spice", netlist, VDD, 1, False)
    bench.tank, bench.centre, bench.pad_lag = 3e-9 + np.arange(40) * 250e-12, 480e-12, 25e-12
    bench.band, bench.control = 5, -0.12
    top = tmp_path / "risinj_pwr.spice"
    decks = bench.deck(top, {"osc": "vi_osc"})
    assert len(decks) > 1
    for text in decks:
        assert f".include {top}\n" in text and str(pwr.TOP) not in text
        assert " pol risinj_pwr\n" in text
        assert "i(v.xdut.vi_osc)" in text and "v(lock_smp)" in text
        assert "tran 5e-12 " in text


def test_logic_deck_refuses_mismatch(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text((CASES / "sized_header.spice").read_text().replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1"))
    (tmp_path / "sized_fet.spice").write_text((CASES / "sized_fet.spice").read_text())
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q\n.ends\n")
    bench = pwr.Bench(tmp_path, header, netlist, VDD, 1, True)
    with pytest.raises(PowerError, match="mismatch must be off"):
        bench.logic_deck(None, 0.0, 1e-9)
    assert not (tmp_path / "logic_kit.spice").exists()
