import csv
import pytest

import tables

TT = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27}


def test_corners_come_from_the_lock():
    corners = tables.corners()
    assert set(corners) == {"tt", "ss", "ff", "sf", "fs"}
    assert corners["ss"]["vdd"] == pytest.approx(1.08)
    assert corners["ff"]["temp"] == 70


def test_gmid_deck_biases_each_device_twice():
    deck, saves = tables.gmid_deck(TT)
    for device, kind, length in tables.device_instances():
        for bias in ("half", "lin"):
            name = tables.instance_name(device, length, bias)
            line = next(line for line in deck.splitlines() if line.startswith(name + " "))
            drain, gate = line.split()[1:3]
            assert drain == f"d{bias[0]}{kind}"
            assert gate == f"g{kind}"
            assert f"l={length}" in line and "ad=" in line and "ps=" in line
    # nMOS drains sit at +VDD/2 and +50 mV, pMOS drains at the negative values
    assert "vdhn dhn 0 0.6" in deck and "vdhp dhp 0 -0.6" in deck
    assert "vdln dln 0 0.05" in deck and "vdlp dlp 0 -0.05" in deck
    assert all("pfet" not in name for name in saves["n"])
    assert all("nfet" not in name for name in saves["p"])


def test_delay_deck_ties_side_inputs_to_non_controlling_levels():
    deck, probes, _ = tables.delay_deck(TT)
    lines = {line.split()[0]: line.split() for line in deck.splitlines() if line.startswith("xdut_")}
    nand = lines["xdut_nand2_1_5"]
    assert nand[1:] == ["in_nand2_1_5", "vdd", "0", "0", "vdd", "vdd", "out_nand2_1_5",
                        "sky130_fd_sc_hd__nand2_1"]
    nor = lines["xdut_nor2_1_5"]
    assert nor[1:3] == ["in_nor2_1_5", "0"]
    latch = lines["xdut_dlxtn_1_10"]
    assert latch[1:3] == ["in_dlxtn_1_10", "0"]
    assert ("nor4_1", 20, "in_nor4_1_20", "out_nor4_1_20") not in probes
    assert ("inv_1", 50, "in_inv_1_50", "out_inv_1_50") in probes


def test_unknown_corner_is_refused():
    with pytest.raises(SystemExit):
        tables.main(["--corner", "nokit_corner"])


def test_failing_deck_raises(tmp_path):
    with pytest.raises(RuntimeError):
        tables.run_ngspice(tmp_path, "* broken\nx1 a b nosuchcell\n.op\n.end\n")


def test_committed_tables_have_every_corner_and_sensible_values():
    folder = tables.ROOT / "tables"
    with open(folder / "vth.csv") as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    vth = {(row["device"], float(row["l_um"]), row["corner"]): float(row["vth"]) for row in rows}
    # thresholds given in the architecture note, Design, at 1/0.15
    assert vth[("nfet_01v8", 0.15, "tt")] == pytest.approx(0.69, abs=0.02)
    assert vth[("nfet_01v8", 0.15, "ss")] == pytest.approx(0.74, abs=0.02)
    assert vth[("pfet_01v8", 0.15, "ff")] == pytest.approx(0.60, abs=0.02)
    for corner in ("tt", "ss", "ff", "sf", "fs"):
        assert (folder / f"gmid_{corner}.csv").exists()
        assert (folder / f"delay_{corner}.csv").exists()
    # slow corners are slower
    assert vth[("nfet_01v8", 0.15, "ss")] > vth[("nfet_01v8", 0.15, "ff")]
