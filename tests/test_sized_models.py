import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from risinj.netlist import write_spiceinit  # noqa: E402
from risinj.sized_models import ModelError, SizedModels, evaluate, number, sized_cells  # noqa: E402
from risinj.wave import read_wrdata  # noqa: E402

CASES = ROOT / "tests/cases"
HEADER = CASES / "sized_header.spice"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "sky130A/libs.tech/combined"
STDCELLS = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def card(text, name):
    """name = value pairs of the generated text's card or element that begins with name."""
    lines = re.sub(r"\n\+", " ", text).splitlines()
    line = next(line for line in lines if line.split()[:2] == [".model", name] or line.split()[:1] == [name])
    return dict(re.findall(r"(\w+) = (\{[^}]*\}|\S+)", line))


def test_numbers_and_expressions():
    assert number("650000u") == pytest.approx(0.65, rel=1e-15)
    assert number("1.5E-7") == 1.5e-7 and number("2meg") == 2e6 and number("w") is None
    assert evaluate("89.1*1.0/0.65+443.5") == pytest.approx(580.5769230769, rel=1e-12)
    assert evaluate("sqrt(0.15*0.65)") == pytest.approx(0.3122498999, rel=1e-9)
    assert evaluate("sw_vth0_nfet*2") is None and evaluate("1 ? 2 : 3") is None


def test_known_size():
    models = SizedModels(HEADER)
    name = models.place("nfet", {"w": 0.65, "l": 0.15})
    assert name == "nfet__l0p15_w0p65"
    text = models.text()
    assert f".subckt {name} d g s b" in text and f".ends {name}" in text
    element = card(text, "Mnfet")
    assert element["l"] == "0.15" and element["w"] == "0.65" and float(element["nrd"]) == pytest.approx(0.14 / 0.65)
    assert element["delvto"] == ("{(sw_vth0_nfet+sw_mm_vth0_nfet*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)"
                                 "/sqrt(0.15*0.65*1.0))*(0.008*8/0.15+0.992)}")
    assert re.search(rf"^Mnfet d g s b {name}__model$", text, re.M)
    model = card(text, f"{name}__model.1")
    assert float(model["rsh"]) == pytest.approx(89.1 / 0.65 + 443.5)
    assert model["vth0"] == "0.5" and model["wint"] == "{2.1859E-8+sw_vth0_nfet}" and model["version"] == "4.5"
    assert f"{name}__model.2" not in text
    assert models.place("nfet", {"l": 0.15, "w": 0.65}) == name and len(models.sizes) == 1


def test_bin_edge_takes_the_bin_that_starts_there():
    models = SizedModels(HEADER)
    name = models.place("nfet", {"w": 1.0, "l": 0.15})
    model = card(models.text(), f"{name}__model.2")
    assert model["vth0"] == "0.6" and float(model["rsh"]) == pytest.approx(89.1 + 443.5)


@pytest.mark.parametrize("given, message", [
    ({"w": 0.5, "l": 0.15}, "0 bins"),
    ({"w": 0.65, "l": 0.18}, "0 bins"),
    ({"w": 4.0, "l": 0.15}, "0 bins"),
    ({"w": 0.65, "l": 0.15, "sd": 0.1}, "no parameter sd"),
    ({"w": 1.6, "l": 0.15, "nf": 2}, "per finger"),
])
def test_size_outside_the_bins_refused(given, message):
    with pytest.raises(ModelError, match=message):
        SizedModels(HEADER).place("nfet", given)


def test_not_a_transistor_refused():
    models = SizedModels(HEADER)
    assert models.is_transistor("nfet") and not models.is_transistor("res") and not models.is_transistor("pfet")
    with pytest.raises(ModelError, match="neither"):
        models.place("res", {"w": 1, "l": 2})
    with pytest.raises(ModelError, match="0 definitions"):
        models.place("pfet", {"w": 1, "l": 0.15})


def header_with(tmp_path, old, new):
    text = HEADER.read_text()
    assert old in text
    path = tmp_path / "header.spice"
    path.write_text(text.replace(old, new))
    (tmp_path / "sized_fet.spice").write_text((CASES / "sized_fet.spice").read_text())
    return path


@pytest.mark.parametrize("old, new, message", [
    (".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1", "mismatch must be off"),
    (".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH={flag}", "mismatch must be off"),
    (".param MC_MM_SWITCH=0", "", "mismatch must be set off"),
    (".include sized_fet.spice", ".include sized_fet.spice\n.param MC_MM_SWITCH=1", "mismatch must be off"),
    (".include sized_fet.spice", ".include missing.spice", "missing.spice"),
    (".include sized_fet.spice", ".lib sized_fet.spice tt", ".lib"),
    (".include sized_fet.spice", ".include sized_fet.spice\n.include sized_fet.spice", "2 definitions"),
    (".option scale=1.0u", ".option scale=1.0u\n.option scale=1.0n", "scale"),
])
def test_header_refused(tmp_path, old, new, message):
    path = header_with(tmp_path, old, new)
    with pytest.raises(ModelError, match=message):
        SizedModels(path).place("nfet", {"w": 0.65, "l": 0.15})


def test_cells_renamed_onto_the_sizes():
    library = """.subckt cell_a A Y VGND VNB VPB VPWR
X0 VGND A Y VNB nfet w=650000u l=150000u
X1 VPWR A Y VPB nfet w=1e+06u
+ l=150000u
XR0 VGND Y res w=480000u l=45000u
.ends
.subckt cell_b A Y VGND VNB VPB VPWR
X0 VGND A Y VNB nfet w=650000u l=150000u
.ends
"""
    models = SizedModels(HEADER)
    text = sized_cells(library, {"cell_a"}, models, "__sized")
    assert text.splitlines() == [".subckt cell_a__sized A Y VGND VNB VPB VPWR",
                                 "X0 VGND A Y VNB nfet__l0p15_w0p65",
                                 "X1 VPWR A Y VPB nfet__l0p15_w1",
                                 "XR0 VGND Y res w=480000u l=45000u",
                                 ".ends cell_a__sized"]
    assert sorted(models.sizes) == ["nfet__l0p15_w0p65", "nfet__l0p15_w1"]
    with pytest.raises(ModelError, match="cell_c"):
        sized_cells(library, {"cell_a", "cell_c"}, models)
    with pytest.raises(ModelError, match="3 nodes"):
        sized_cells(library.replace("X0 VGND A Y VNB", "X0 VGND A Y"), {"cell_a"}, models)
    with pytest.raises(ModelError, match="other_res"):
        sized_cells(library.replace("Y res", "Y other_res"), {"cell_a"}, models)
    with pytest.raises(ModelError, match="not a number"):
        sized_cells(library.replace("w=650000u", "w={wide}"), {"cell_a"}, models)


def kit_cells_deck(header, sized):
    """Three flip-flops in a ring closed by a nand on a tie cell, and an inverter, on the kit's
    subcircuits or on the sized models; sized is the file of the sized cells, or None."""
    suffix = "__sized" if sized else ""
    lines = ["* kit cells", f".include {header}", f".include {sized or STDCELLS}",
             "vdd vdd 0 1.8", "vclk clk 0 pulse(0 1.8 0.5n 50p 50p 0.95n 2n)", "vrst rst 0 pwl(0 0 1n 0 1.1n 1.8)",
             f"xtie 0 0 vdd vdd hi lo sky130_fd_sc_hd__conb_1{suffix}"]
    previous = "fb"
    for index in range(3):
        lines.append(f"xff{index} clk {previous} rst 0 0 vdd vdd q{index} sky130_fd_sc_hd__dfrtp_1{suffix}")
        previous = f"q{index}"
    lines += [f"xinv q0 0 0 vdd vdd nl sky130_fd_sc_hd__inv_1{suffix}",
              f"xnand q2 hi 0 0 vdd vdd fb sky130_fd_sc_hd__nand2_1{suffix}", "cfb fb 0 2f",
              ".control", "set num_threads=1", "tran 5p 12n", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
              "wrdata wave.txt v(q0) v(q2) v(fb) v(nl) i(vdd)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(folder, text):
    folder.mkdir()
    (folder / "run.sp").write_text(text)
    write_spiceinit(folder)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=120,
                            env=dict(os.environ, SPICE_USERINIT_DIR=str(folder / "none")))
    assert result.returncode == 0 and (folder / "wave.txt").exists(), result.stdout[-2000:] + result.stderr[-2000:]
    return read_wrdata(folder / "wave.txt")


def test_kit_cells_agree_with_the_kit_in_ngspice(tmp_path):
    sys.path.insert(0, str(ROOT / "benches"))
    from lock_decks import header

    header_path, _, _ = header("tt", tmp_path)
    models = SizedModels(header_path)
    cells = sized_cells(STDCELLS.read_text(), {"sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__inv_1",
                                               "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__conb_1"}, models)
    # every size of the cells, the inverter's pfet on the edge of two bins among them
    assert len(models.sizes) == 8 and "sky130_fd_pr__pfet_01v8_hvt__l0p15_w1" in models.sizes
    sized = tmp_path / "sized.spice"
    sized.write_text(models.text() + cells)

    kit = run(tmp_path / "kit", kit_cells_deck(header_path, None))
    ours = run(tmp_path / "sized", kit_cells_deck(header_path, sized))
    time = kit["time"]
    assert time[-1] > 11.9e-9
    for node in ("v(q0)", "v(q2)", "v(fb)", "v(nl)"):
        assert np.ptp(kit[node]) > 1.7
        assert np.max(np.abs(np.interp(time, ours["time"], ours[node]) - kit[node])) < 2e-3
    supply = np.trapezoid(kit["i(vdd)"], time)
    assert np.trapezoid(ours["i(vdd)"], ours["time"]) == pytest.approx(supply, rel=1e-3)
