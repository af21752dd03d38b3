import re
import shlex
import tomllib
from pathlib import Path

import pytest

import check_pattern
import disturb
import pattern
import read_margin
import slice_noise
import supply_current
import vref_shift

ROOT = Path(__file__).resolve().parent.parent
CONFIG = tomllib.loads((ROOT / "signoff" / "sram16x16.toml").read_text())
BENCHES = {bench["name"]: bench for bench in CONFIG["bench"]}


def data_files(name):
    """What each bench's post scripts read, by file."""
    files = {
        "checkerboard": {"pattern.dat": check_pattern.vector_names(interlock=True)},
        "macro_short": {"pattern.dat": check_pattern.vector_names()},
        "alternating": {"pattern.dat": check_pattern.vector_names(), "supply.dat": [supply_current.SOURCE]},
        "read_margin": {"pattern.dat": check_pattern.vector_names(), "margin.dat": read_margin.vector_names(),
                        "pattern_rerun.dat": check_pattern.vector_names(),
                        "margin_rerun.dat": read_margin.vector_names()},
        "vref": {"pattern.dat": check_pattern.vector_names(), "vref.dat": vref_shift.vector_names()},
        "path_margin": {"pattern.dat": check_pattern.vector_names(), "margin.dat": read_margin.vector_names()},
        "disturb": {"pattern.dat": check_pattern.vector_names(),
                    "disturb.dat": disturb.vector_names(pattern.load(ROOT / "benches" / "patterns" / "disturb.pat"))},
        "leakage": {"supply.dat": [supply_current.SOURCE]},
        "standby": {"supply.dat": [supply_current.SOURCE, "v(vdd)", *supply_current.OUTPUTS]},
    }
    return files[name]


def statements(name):
    """Lines of a deck with their continuations joined."""
    lines = []
    for raw in (ROOT / BENCHES[name]["deck"]).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def written(name):
    found = {}
    for line in statements(name):
        fields = line.split()
        if fields and fields[0] == "wrdata":
            found[fields[1]] = [field.lower() for field in fields[2:]]
    return found


MEASURED = ["checkerboard", "macro_short", "alternating", "read_margin", "vref", "path_margin", "disturb", "leakage",
            "standby"]


@pytest.mark.parametrize("name", MEASURED)
def test_deck_writes_what_its_post_scripts_read(name):
    wanted = {file: sorted(names) for file, names in data_files(name).items()}
    assert {file: sorted(names) for file, names in written(name).items()} == wanted
    assert any(line.strip() == "set wr_vecnames" for line in statements(name))
    assert any(line.strip() == "set wr_singlescale" for line in statements(name))


@pytest.mark.parametrize("name", MEASURED)
def test_deck_saves_only_what_it_writes(name):
    saved = set()
    for line in statements(name):
        if line.lower().startswith(".save"):
            saved.update(field.lower() for field in line.split()[1:])
    assert saved == {vector for names in written(name).values() for vector in names}


@pytest.mark.parametrize("name", MEASURED)
def test_deck_leaves_the_reductions_to_its_post_scripts(name):
    for line in statements(name):
        assert not re.match(r"\s*(meas|let|echo)\b", line) or name == "read_margin", line


@pytest.mark.parametrize("name", [name for name in MEASURED if name not in ("leakage", "standby")])
def test_post_runs_the_pattern_check_and_scripts_that_exist(name):
    for command in BENCHES[name]["post"].split("&&"):
        words = shlex.split(command)
        assert words[0] == "python3" and (ROOT / words[1]).exists()
        assert any(word.startswith("benches/patterns/") and (ROOT / word).exists() for word in words)
    assert BENCHES[name]["post"].startswith("python3 scripts/check_pattern.py benches/patterns/")


@pytest.mark.parametrize("name", MEASURED)
def test_a_uic_run_starts_with_the_supply_up(name):
    lines = statements(name)
    if not any(line.startswith(".tran") and "uic" in line.split() for line in lines):
        return
    conditions = " ".join(line for line in lines if line.startswith(".ic")).lower()
    for node in ("vdd", "supply"):
        assert f"v({node})={{vdd}}" in conditions


def test_slice_noise_deck_writes_what_its_script_reads():
    files = written("slice_noise")
    for name in ("decision_one.dat", "decision_zero.dat"):
        assert sorted(files[name]) == sorted(slice_noise.DECISION_VECTORS)
    assert slice_noise.SPECTRUM in files["spectrum.dat"]
    assert BENCHES["slice_noise"]["post"] == "python3 scripts/slice_noise.py"
