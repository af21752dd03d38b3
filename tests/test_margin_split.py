import math
from pathlib import Path

import numpy as np
import pytest

import margin_split
from margin_split import (SplitError, Shift, cell_devices, check_kit, control, deck, draw, figures, group_devices,
                          parse_clock, parse_reads, parse_shifts, seed_of, split_deck, vt_sigma)
from test_margin200 import read_line, sample_text

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = (ROOT / "benches" / "margin200.sp").read_text()
SCHEMATICS = "\n".join((ROOT / "cells" / f"{cell}.spice").read_text()
                       for cell in ("bitcell", "vref_replica", "sense_slice", "sae_timer"))
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"

# KIT SIGMA
# Vt sigma of 60 samples of the kit's tt_mm section, W/L in um, from the tool notes of the
# project; a sigma from 60 samples carries a sampling error of 1/sqrt(118), about 9 %.
MEASURED = [(NFET, 0.42, 0.15, 62e-3), (NFET, 0.84, 0.15, 25e-3), (NFET, 0.42, 0.3, 24e-3),
            (NFET, 1.5, 0.15, 16e-3), (NFET, 0.84, 0.3, 11e-3), (NFET, 8.4, 0.3, 2.3e-3),
            (PFET, 0.42, 0.5, 13.5e-3)]


@pytest.mark.parametrize("model, w, l, measured", MEASURED)
def test_sigma_against_measured_table(model, w, l, measured):
    assert vt_sigma(model, w, l) == pytest.approx(measured, rel=3 / math.sqrt(118))


def test_sigma_known_values():
    # 3.356 mV um over sqrt(0.063 um2), times 1.4187 * 1.5483 * 1.8879
    assert vt_sigma(NFET, 0.42, 0.15) == pytest.approx(55.45e-3, abs=0.05e-3)
    # the pMOS takes no geometry factor: 5.856 mV um over sqrt(0.21 um2)
    assert vt_sigma(PFET, 0.42, 0.5) == pytest.approx(12.78e-3, abs=0.01e-3)
    assert vt_sigma("sky130_fd_pr__pfet_01v8_lvt", 2, 0.35) == pytest.approx(1.089e-2 / math.sqrt(0.7))
    # two equal devices in parallel vary by a root of two less than one
    assert vt_sigma(NFET, 0.42, 0.15, mult=2) == pytest.approx(vt_sigma(NFET, 0.42, 0.15) / math.sqrt(2))


@pytest.mark.parametrize("model, w, l", [("sky130_fd_pr__pfet_01v8_hvt", 1, 1), (NFET, 0, 0.15), (NFET, 0.42, -1)])
def test_sigma_refuses(model, w, l):
    with pytest.raises(SplitError):
        vt_sigma(model, w, l)


KIT_GLOBAL = """.param
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03 ;  Nmos VT
+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 5.856e-03 ;  Pmos VT
+ sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt = 1.089e-02 ;  Pmos LowVt VT
"""
KIT_FET = """.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
Msky130_fd_pr__nfet_01v8  d g s b nshort_model l = {l} w = {w}
+ delvto = {swx_vth*(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)}
.ends sky130_fd_pr__nfet_01v8
"""


def test_kit_figures_accepted():
    check_kit(KIT_GLOBAL, KIT_FET)


@pytest.mark.parametrize("global_text, fet_text", [
    (KIT_GLOBAL.replace("3.356e-03", "6.712e-03"), KIT_FET),
    (KIT_GLOBAL.replace("+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 5.856e-03 ;  Pmos VT\n", ""), KIT_FET),
    (KIT_GLOBAL.replace("1.089e-02", "1.O89e-02"), KIT_FET),
    (KIT_GLOBAL + KIT_GLOBAL.splitlines()[1] + "\n", KIT_FET),
    (KIT_GLOBAL, KIT_FET.replace("0.035*7/w", "0.017*7/w")),
    (KIT_GLOBAL, KIT_FET.replace("sky130_fd_pr__nfet_01v8  d", "sky130_fd_pr__nfet_01v8_lvt  d")),
    (KIT_GLOBAL, ""),
])
def test_kit_figures_refused(global_text, fet_text):
    with pytest.raises(SplitError):
        check_kit(global_text, fet_text)


def test_missing_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SplitError):
        margin_split.read_kit()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(SplitError):
        margin_split.read_kit()


# NETLIST

EXTRACTED = """* slice, extracted
.subckt slice RBL VREF SAE OUT VDD VSS
X0 out RBL VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58
+ w=2 l=0.3
X1 RBL SAE sky130_fd_pr__cap_mim_m3_1 l=2.1 w=2.1
X2 VDD SAE out VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 mult=2 ; reset
Cw0 out VSS 1e-15
.ends slice
.subckt other A B
X0 A B B B sky130_fd_pr__nfet_01v8 w=5 l=5
.ends other
"""


def test_devices_of_an_extracted_cell():
    devices = cell_devices(EXTRACTED, "slice")
    assert [(device.name, device.model, device.w, device.l, device.mult) for device in devices] == [
        ("x0", NFET, 2.0, 0.3, 1.0), ("x2", PFET, 0.84, 0.15, 2.0)]


@pytest.mark.parametrize("text, cell", [
    (EXTRACTED, "missing"),
    (EXTRACTED.replace("+ w=2 l=0.3", "+ l=0.3"), "slice"),
    (EXTRACTED.replace("sky130_fd_pr__pfet_01v8 w", "sky130_fd_pr__pfet_01v8_hvt w"), "slice"),
    (EXTRACTED.replace("X0 A B B B sky130_fd_pr__nfet_01v8 w=5 l=5", "R0 A B 1k"), "other"),
    ("+ w=1\n" + EXTRACTED, "slice"),
])
def test_devices_refused(text, cell):
    with pytest.raises(SplitError):
        cell_devices(text, cell)


@pytest.mark.parametrize("group, count, first, last", [
    ("selected", 1, "xr0c15.xmr", "xr0c15.xmr"),
    ("unselected", 15, "xr1c15.xmr", "xr15c15.xmr"),
    ("replicas", 16 * 10, "xrep0.xpc", "xrep15.xtin"),
    ("slice", 27, "xsa15.xtail", "xsa15.xdn"),
    ("timer", 22, "xtimer.xslice_input", "xtimer.xnsb"),
])
def test_group_devices(group, count, first, last):
    devices = group_devices(group, TEMPLATE, SCHEMATICS)
    assert len(devices) == count
    assert devices[0][0] == first and devices[-1][0] == last
    assert len({path for path, _ in devices}) == count


@pytest.mark.parametrize("group, deck_text", [
    ("nobody", TEMPLATE),
    ("timer", TEMPLATE.replace("vdd vss sae_timer", "vdd vss pch_driver")),
    ("selected", TEMPLATE.replace("xr0c15 vss", "xr0c16 vss")),
])
def test_group_refused(group, deck_text):
    with pytest.raises(SplitError):
        group_devices(group, deck_text, SCHEMATICS)


def test_selected_read_device_must_exist():
    with pytest.raises(SplitError):
        group_devices("selected", TEMPLATE, SCHEMATICS.replace("xmr RBL", "xmread RBL"))


# DRAWS

def test_draws_repeat_and_differ():
    devices = group_devices("unselected", TEMPLATE, SCHEMATICS)
    first = [shift.value for shift in draw("unselected", 7, devices)]
    assert first == [shift.value for shift in draw("unselected", 7, devices)]
    assert first != [shift.value for shift in draw("unselected", 8, devices)]
    assert first != [shift.value for shift in draw("selected", 7, devices)]


def test_draws_take_each_device_sigma():
    devices = group_devices("timer", TEMPLATE, SCHEMATICS)
    wide = [(f"x{index}", devices[0][1]) for index in range(4000)]
    values = np.array([shift.value for shift in draw("timer", 1, wide)])
    sigma = vt_sigma(devices[0][1].model, devices[0][1].w, devices[0][1].l)
    assert values.std() == pytest.approx(sigma, rel=0.05)
    assert abs(values.mean()) < 0.05 * sigma
    shifts = draw("timer", 1, devices)
    assert {shift.path for shift in shifts} == {path for path, _ in devices}
    assert all(shift.sigma == vt_sigma(device.model, device.w, device.l) for (_, device), shift in zip(devices, shifts))


# DECK

def test_deck_without_search():
    text, shifts = deck("selected", 3, "/h/header.spice", "/n/cells.spice", TEMPLATE, SCHEMATICS)
    lines = text.splitlines()
    assert lines[1:3] == [".include /h/header.spice", ".include /n/cells.spice"]
    assert "seed 3" in lines[0]
    assert "* OFFSET SEARCH" not in lines and "tran 40p $deadline" not in lines
    alter = f"alter @m.xr0c15.xmr.msky130_fd_pr__nfet_01v8[delvto] = nominal + {shifts[0].value:.9e}"
    assert lines.count(alter) == 2
    # pass 1 before the first operating point, pass 2 right after the reset
    assert lines.index(alter) < lines.index("op")
    assert lines.index("reset") < lines.index("* VT SHIFTS, PASS 2") < lines.index("tran 40p 13.3n", lines.index("reset"))
    assert sum(line.startswith('echo "clock') for line in lines) == 2
    assert ".save v(clk)" in lines and ";" not in "\n".join(lines[:lines.index(".control")])


def test_deck_with_search():
    text, shifts = deck("slice", 3, "h", "n", TEMPLATE, SCHEMATICS)
    lines = text.splitlines()
    assert "* OFFSET SEARCH" in lines and "tran 40p $deadline" in lines
    assert len(shifts) == 27
    assert sum(line.startswith("alter @m.xsa15.") for line in lines) == 54


@pytest.mark.parametrize("damage", [
    lambda text: text.replace(".control", "*control"),
    lambda text: text.replace(".endc", ".endc\n.control\n.endc"),
    lambda text: text.replace("\nreset\n", "\n"),
    lambda text: text.replace("* OFFSET SEARCH", "* SEARCH"),
    lambda text: text.replace('echo "read1 ', 'echo "readone ', 1),
    lambda text: text.split("\n", 1)[1],
])
def test_deck_refused(damage):
    with pytest.raises(SplitError):
        deck("selected", 1, "h", "n", damage(TEMPLATE), SCHEMATICS)


def test_split_deck_parts():
    title, circuit, lines = split_deck(TEMPLATE)
    assert title.startswith("Read margins")
    assert ".control" not in circuit and lines[-1].strip() == "end"
    assert control(lines, [], True)[-1] == "end"


# RESULTS

SHIFTS = [Shift("xr1c15.xmr", NFET, 0.055, 0.0123), Shift("xr2c15.xmr", NFET, 0.055, -0.0456)]


def shift_text(moved=(0.0123, -0.0456), nominal=(0.0622032, 0.0622032)):
    lines = []
    for apply, start in zip((1, 2), nominal):
        lines += [f"shift {apply} xr1c15.xmr {start} {moved[0]}", f"shift {apply} xr2c15.xmr 0.0622032 {moved[1]}"]
    return "\n".join(lines) + "\n"


def test_shifts_accepted():
    parse_shifts(shift_text(), SHIFTS)


@pytest.mark.parametrize("text", [
    shift_text(moved=(0.0123, -0.0457)),
    shift_text(moved=(0.0123002, -0.0456)),
    shift_text(moved=(0.0246, -0.0456)),
    shift_text(nominal=(0.0622032, 0.0745032)),
    "\n".join(shift_text().splitlines()[:3]),
    shift_text() + "shift 2 xr3c15.xmr 0.06 0.01\n",
    shift_text() + "shift 2 xr2c15.xmr 0.0622032 -0.0456\n",
    shift_text().replace("shift 2", "shift 3", 1),
    shift_text().replace("0.0123", "O.0123", 1),
    "",
])
def test_shifts_refused(text):
    with pytest.raises(SplitError):
        parse_shifts(text, SHIFTS)


@pytest.mark.parametrize("text", ["clock0 4e-10\n", "clock0 4e-10\nclock1 4e-10\nclock1 4e-10\n",
                                  "clock0 4e-10\nclock1 x\n", "clock0 4e-10\nclok1 4e-10\n", ""])
def test_clock_refused(text):
    with pytest.raises(SplitError):
        parse_clock(text)


def reads_text(margin0=0.2, margin1=0.35, dout0=None):
    return "fight 0.232 2858\n" + read_line(0, margin0, dout=dout0) + "\n" + read_line(1, margin1) + "\n"


def write_run(folder, steps, shifts_text=None, clock="clock0 4.1e-10\nclock1 4.0e-10\n"):
    (folder / margin_split.STEPS_FILE).write_text(steps)
    (folder / margin_split.SHIFTS_FILE).write_text(shift_text() if shifts_text is None else shifts_text)
    if clock is not None:
        (folder / margin_split.CLOCK_FILE).write_text(clock)


def printed(lines):
    return {name: float(value) for name, value in (line.split(" = ") for line in lines if " = " in line)}


def test_figures_of_reads(tmp_path):
    write_run(tmp_path, reads_text(0.2, 0.35))
    lines, complete = figures(tmp_path, SHIFTS, False)
    values = printed(lines)
    assert complete
    # read_line puts VREF at 0.93 V and the sense instant at 3.3 ns
    assert values["rbl0_mv"] == pytest.approx(730.0)
    assert values["rbl1_mv"] == pytest.approx(1280.0)
    assert values["vref0_mv"] == pytest.approx(930.0)
    assert values["margin0_mv"] == pytest.approx(200.0)
    assert values["margin1_mv"] == pytest.approx(350.0)
    assert values["sense0_ns"] == pytest.approx(2.89)
    assert values["sense1_ns"] == pytest.approx(2.90)
    assert values["dout_wrong"] == 0 and "offset_mv" not in values


def test_wrong_read_counted(tmp_path):
    write_run(tmp_path, reads_text(dout0=1))
    lines, complete = figures(tmp_path, SHIFTS, False)
    assert printed(lines)["dout_wrong"] == 1 and printed(lines)["dout_undecided"] == 0
    assert "margin_split: read of 0: DOUT gave 1" in lines


def test_figures_with_search(tmp_path):
    write_run(tmp_path, sample_text(0.0173))
    values = printed(figures(tmp_path, SHIFTS, True)[0])
    assert values["offset_mv"] == pytest.approx(17.3, abs=0.6)
    assert values["net0_mv"] == pytest.approx(217.3, abs=0.6)
    assert values["margin0_mv"] == pytest.approx(200.0)


def test_search_without_offset_is_incomplete(tmp_path):
    write_run(tmp_path, sample_text(0.2))
    lines, complete = figures(tmp_path, SHIFTS, True)
    assert not complete and "offset_mv" not in printed(lines)
    assert any("no offset" in line for line in lines)


@pytest.mark.parametrize("steps, shifts_text, clock, search", [
    (reads_text(), None, None, False),
    (reads_text(), "", "clock0 4.1e-10\nclock1 4.0e-10\n", False),
    (reads_text(), None, "clock0 4.1e-09\nclock1 4.0e-10\n", False),
    (reads_text() + "range -0.12 0.12 8\n", None, "clock0 4.1e-10\nclock1 4.0e-10\n", False),
    (reads_text().replace("fight 0.232 2858\n", ""), None, "clock0 4.1e-10\nclock1 4.0e-10\n", False),
    (reads_text() + read_line(1, 0.3) + "\n", None, "clock0 4.1e-10\nclock1 4.0e-10\n", False),
    (reads_text(), None, "clock0 4.1e-10\nclock1 4.0e-10\n", True),
    ("", None, "clock0 4.1e-10\nclock1 4.0e-10\n", False),
])
def test_garbled_run(tmp_path, steps, shifts_text, clock, search):
    write_run(tmp_path, steps, shifts_text, clock)
    with pytest.raises(SplitError):
        figures(tmp_path, SHIFTS, search)


def test_reads_with_zero_supply():
    with pytest.raises(SplitError):
        parse_reads(reads_text().replace("read0 1.08", "read0 0.0"))


def test_missing_files(tmp_path):
    with pytest.raises(SplitError):
        figures(tmp_path, SHIFTS, False)


# COMMAND

@pytest.mark.parametrize("value, seed", [("3.0", 3), ("40", 40)])
def test_seed(value, seed):
    assert seed_of(value) == seed


@pytest.mark.parametrize("value", [None, "", "2.5", "0", "-1", "x"])
def test_seed_refused(value):
    with pytest.raises(SplitError):
        seed_of(value)


def test_main_without_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_DRAW", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert margin_split.main(["margin_split.py", "selected"]) == 1
    monkeypatch.setenv("SIGNOFF_DRAW", "1.0")
    assert margin_split.main(["margin_split.py", "selected"]) == 1
    assert margin_split.main(["margin_split.py", "everything"]) == 2
    assert "margin0_mv" not in capsys.readouterr().out
