"""Layout rule script tests."""

import os
import subprocess
import sys
from pathlib import Path

import pytest
from conftest import ROOT, CommandRun

SCRIPT = ROOT / "layout" / "rules.py"

FIGURES = [
    "lub_violations",
    "metal1_wide_space_violations",
    "metal2_wide_space_violations",
    "metal3_wide_space_violations",
    "metal4_wide_space_violations",
    "metal5_wide_space_violations",
    "metal1_very_wide_space_violations",
    "metal2_very_wide_space_violations",
    "metal3_very_wide_space_violations",
    "metal4_very_wide_space_violations",
    "metal5_very_wide_space_violations",
    "topmetal2_wide_space_violations",
    "port_label_mismatches",
]

NETLIST = """\
* rules test netlist
.subckt synapse VDD VSS IN OUT
.ends synapse

.subckt synapse_array VDDS VSS
+ IOUT0
XSYN0 VDDS VSS VSS IOUT0 synapse
.ends synapse_array
"""


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "netlist.spice"
    path.write_text(NETLIST)
    return path


def run_rules(gds, netlist, *arguments, cell="synapse_array"):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_NETLIST", None)
    if netlist is not None:
        environment["SIGNOFF_NETLIST"] = str(netlist)
    environment["SIGNOFF_DIR"] = str(Path(gds).parent)
    result = subprocess.run(
        [sys.executable, str(SCRIPT), str(gds), "--cell", cell, *arguments],
        cwd=ROOT, env=environment, capture_output=True, text=True,
        timeout=120)
    print(result.stdout, end="")
    return CommandRun(result)


def assert_counts(run, expected):
    assert run.returncode == 0, run.stdout + run.stderr
    assert not run.errors
    assert list(run.figures) == FIGURES
    for name in FIGURES:
        assert run.figures[name] == expected.get(name, 0), name


def assert_failed(run, message):
    assert run.returncode != 0
    assert run.errors, run.stdout
    assert message in run.errors[0]
    assert not run.figures


# Counts on every layout

@pytest.mark.parametrize("case, expected", [
    ("clean", {}),
    ("lub_19p9", {}),
    ("lub_20p1", {"lub_violations": 1}),
    ("lub_diagonal_19p9", {}),
    ("lub_diagonal_20p1", {"lub_violations": 1}),
    ("lub_bad_ties", {"lub_violations": 1}),
    ("m1_0p21", {"metal1_wide_space_violations": 1}),
    ("m1_0p23", {}),
    ("m1_narrow_0p21", {}),
    ("m1_run_0p9", {}),
    ("m2_0p23", {"metal2_wide_space_violations": 1}),
    ("m2_0p25", {}),
    ("m1_big_0p59", {"metal1_very_wide_space_violations": 1}),
    ("m1_big_0p61", {}),
    ("tm2_4p9", {"topmetal2_wide_space_violations": 1}),
    ("tm2_5p1", {}),
    ("two_forward", {"lub_violations": 2, "metal3_wide_space_violations": 2}),
    ("two_reverse", {"lub_violations": 2, "metal3_wide_space_violations": 2}),
    ("labels_missing", {"port_label_mismatches": 1}),
    ("labels_extra", {"port_label_mismatches": 1}),
])
def test_counts(layouts, netlist, case, expected):
    assert_counts(run_rules(layouts / f"{case}.gds", netlist), expected)


# Violation lines

@pytest.mark.parametrize("case, text", [
    ("lub_20p1", "LU.b N+ area at (21.100, 1.000) um: 20.100 um"),
    ("lub_diagonal_20p1", "LU.b N+ area at (15.215, 15.215) um: 20.103 um"),
    ("lub_bad_ties", "LU.b N+ area at (4.000, 0.000) um: no contacted"),
    ("m1_0p21", "M1.e Metal1 at (0.415, 1.550) um: space 0.210 um"),
    ("m2_0p23", "M2.e Metal2 at (0.515, 1.550) um: space 0.230 um"),
    ("m1_big_0p59", "M1.f Metal1 at (10.795, 5.250) um: space 0.590 um"),
    ("tm2_4p9", "TM2.bR TopMetal2 at (7.950, 27.500) um: space 4.900 um"),
    ("labels_missing", "port IOUT0 has no label on metal"),
    ("labels_extra",
     "label SPARE (Metal3 pin at (0.500, 0.500) um) is no port"),
])
def test_violation_lines(layouts, netlist, case, text):
    run = run_rules(layouts / f"{case}.gds", netlist)
    assert any(line.startswith(text) for line in run.lines), run.stdout


def test_drawing_order_changes_nothing(layouts, netlist):
    forward = run_rules(layouts / "two_forward.gds", netlist)
    reverse = run_rules(layouts / "two_reverse.gds", netlist)
    assert forward.stdout == reverse.stdout
    assert "20.500 um" in forward.stdout
    assert "21.000 um" in forward.stdout
    assert "space 0.220 um" in forward.stdout
    assert "space 0.230 um" in forward.stdout


def test_progress_on_stderr(layouts, netlist):
    run = run_rules(layouts / "clean.gds", netlist)
    assert "rules: LU.b:" in run.stderr
    assert "rules: TM2.bR:" in run.stderr
    assert not any(line.startswith("rules:") for line in run.lines)


def test_netlist_flag(layouts, tmp_path):
    path = tmp_path / "flag.spice"
    path.write_text(NETLIST)
    run = run_rules(layouts / "clean.gds", None, "--netlist", str(path))
    assert_counts(run, {})


# Failures

@pytest.mark.parametrize("case, message", [
    ("garbled", "cannot read"),
    ("empty", "is empty"),
    ("nocell", "has no cell synapse_array"),
    ("missing", "does not exist"),
])
def test_bad_layout_fails(layouts, netlist, case, message):
    assert_failed(run_rules(layouts / f"{case}.gds", netlist), message)


def test_text_file_fails(layouts, netlist, tmp_path):
    path = tmp_path / "notes.gds"
    path.write_text("this is no layout\n")
    assert_failed(run_rules(path, netlist), "is not a GDSII file")


def test_missing_netlist_fails(layouts, tmp_path):
    run = run_rules(layouts / "clean.gds", tmp_path / "nothing.spice")
    assert_failed(run, "does not exist")


def test_unset_netlist_fails(layouts):
    assert_failed(run_rules(layouts / "clean.gds", None),
                  "SIGNOFF_NETLIST is not set")


def test_netlist_without_subcircuit_fails(layouts, tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt synapse VDD VSS IN OUT\n.ends synapse\n")
    assert_failed(run_rules(layouts / "clean.gds", path),
                  "has no subcircuit synapse_array")
