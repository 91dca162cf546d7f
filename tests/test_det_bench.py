import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import det  # noqa: E402
from risinj.netlist import DeckError, input_stage, subckt  # noqa: E402

# an input pair with its tail and loads, a mirror it drives, and an output stage it cannot see
AMP = """* amp
.subckt amp in_p in_n out_p out_n sel bias_in vdd vss
x1 sel vss vss vdd vdd selb sky130_fd_sc_hd__inv_1
XM1 tail vb vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=2 ad='int((nf+1)/2) * W/nf * 0.29'
XM2 tail selb tl vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1
XM3 tl vb vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=1
XM4 dp in_p tail vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=40
+ nf=8
XM5 dn in_n tail vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=40 nf=8
XM6 dp dp vss vss sky130_fd_pr__nfet_01v8 l=4 w=4
XM7 dn dn vss vss sky130_fd_pr__nfet_01v8 l=4 w=4
XM8 op dp vss vss sky130_fd_pr__nfet_01v8 l=4 w=1
XM9 out_p nc op vss sky130_fd_pr__nfet_01v8 l=0.5 w=2
XM10 on dn vss vss sky130_fd_pr__nfet_01v8 l=4 w=1
XM11 out_n nc on vss sky130_fd_pr__nfet_01v8 l=0.5 w=2
XM12 nc nc vss vss sky130_fd_pr__nfet_01v8 l=1 w=1
XM13 nc bias_in vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=1
XM14 vb vb vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=2
XR1 vb rs vss sky130_fd_pr__res_high_po w=0.35 l=4
XR2 rs vss vss sky130_fd_pr__res_high_po w=0.35 l=4
* output stage
XM20 out_p ob vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=8
XM21 ob ob vss vss sky130_fd_pr__nfet_01v8 l=1 w=2
XM22 ob bias_in vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=2
Cw1 tail vss 1f m=1
Cw2 ob vss 1f m=1
.ends
"""


def names(text):
    return [line.split()[0] for line in text.splitlines()[1:-1]]


def test_input_stage_keeps_what_loads_the_inputs():
    stage = input_stage(AMP, "amp", ("in_p", "in_n"), "amp_input")
    assert stage.splitlines()[0] == ".subckt amp_input in_p in_n out_p out_n sel bias_in vdd vss"
    assert names(stage) == ["x1"] + [f"XM{k}" for k in range(1, 15)] + ["XR1", "XR2", "Cw1"]
    assert "XM4 dp in_p tail vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=40 nf=8" in stage.splitlines()


def test_input_stage_needs_a_gated_device():
    with pytest.raises(DeckError):
        input_stage(AMP, "amp", ("out_p",), "amp_input")
    with pytest.raises(DeckError):
        subckt(AMP, "pump")


def test_one_deck_holds_main_run_and_sweep():
    lines = det.deck("header.spice", "cells.spice", ".subckt sky130_fd_sc_hd__inv_1", 0.9, 0.53).splitlines()
    control = lines[lines.index(".control"):]
    held = control.index('echo "held_cm = $&cmv"')
    assert control[held + 1] == "alter vcmf dc = $&cmv"
    assert [line for line in control if line.startswith(("reset", "dc "))] == ["reset", "dc vdf -0.16 0.16 0.02"]
    assert lines[-3:] == ["quit", ".endc", ".end"]


def test_main_run_takes_the_named_pump():
    lines = det.circuit("header.spice", "cells.spice", "", 0.9, 0.53, pump="cpump_input")
    assert [line.split()[-1] for line in lines if line.startswith("xpump ")] == ["cpump_input"]
    assert ".option method=trap klu" in lines
    assert "dc vdf" not in "\n".join(lines)
