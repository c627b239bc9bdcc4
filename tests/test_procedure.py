# ----------------------------------------------------------------------------
# test_procedure.py    Tester procedure on the real-number model
# ----------------------------------------------------------------------------

import os
import shutil

import pytest

from bobsled.procedure import EXPECTED, ModelTester, find_trip, parse, procedure
from bobsled.tester import CODE_MARGIN, OFF_MARGIN, RESOLUTION, ProcedureError

ROOT  = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")

PLUS  = os.path.join(CASES, "procedure_offset_plus.params")
MINUS = os.path.join(CASES, "procedure_offset_minus.params")


def value(params, name):
    with open(params) as handle:
        for line in handle:
            words = line.split()
            if words and words[0] == name:
                return float(words[1])
    raise KeyError(name)


# ----------------------------------------------------------------------------
# Known answers on the model, comparator noise off
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def plus(tmp_path_factory):
    return procedure(PLUS, str(tmp_path_factory.mktemp("plus")), ROOT)


def test_case_offsets_are_known():
    assert value(PLUS, "cmp_offset") == pytest.approx(1.234e-3, abs=1e-9)
    assert value(MINUS, "cmp_offset") == pytest.approx(-1.234e-3, abs=1e-9)
    assert value(PLUS, "cmp_noise") == 0 and value(MINUS, "cmp_noise") == 0


# CMP_OUT is 1 while VDET - VTH exceeds cmp_offset, so the lowest VTH that
# reads 0 lies at most one step above VDET - cmp_offset.
def test_trip_with_positive_offset(plus):
    expected = value(PLUS, "det_vdet0") - value(PLUS, "cmp_offset")
    assert 0 <= plus["trips"]["off"] - expected < RESOLUTION


def test_trip_with_negative_offset(tmp_path):
    trip, passes = find_trip(MINUS, str(tmp_path), ROOT)
    expected = value(MINUS, "det_vdet0") - value(MINUS, "cmp_offset")
    assert 0 <= trip - expected < RESOLUTION
    assert passes == 11


def test_thresholds_follow_the_trips(plus):
    trips, thresholds = plus["trips"], plus["thresholds"]
    assert thresholds["low"] == pytest.approx(trips["off"] + OFF_MARGIN, abs=1e-9)
    assert thresholds["high"] == pytest.approx(trips["m6"] + CODE_MARGIN, abs=1e-9)
    assert trips["m6"] - trips["off"] > CODE_MARGIN


def test_working_die_reads_0_1_1(plus):
    assert plus["bits"]["working"] == {("low", "off"): 0, ("low", "m6"): 1, ("high", "0db"): 1}
    assert plus["errors"]["working"] == 0


def test_dead_group_fails_its_0db_pass(plus):
    assert plus["bits"]["dead_group"] == {("high", "0db"): 0}
    assert plus["errors"]["dead_group"] == 0


@pytest.mark.xfail(strict=True, reason="known miss: weak_outn_caught in signoff/pending, "
                                       "the 0 dB pass with OUTN held reads 1 on the model")
def test_weak_outn_fails_its_0db_pass(plus):
    assert plus["bits"]["weak_outn"] == {("high", "0db"): 0}


def test_passes_are_counted(plus):
    judged = sum(len({level for level, _ in wanted}) for wanted in EXPECTED.values())
    assert plus["passes"] == 11 + 10 + judged
    assert plus["settle"] > 0


# ----------------------------------------------------------------------------
# Output of a pass
# ----------------------------------------------------------------------------

NAMES = ("source_settle_us", "pass_off", "vth_uv")


def test_parse_reads_each_figure():
    text = "source_settle_us = 12.5\npass_off = 1\nvth_uv = -300\n$finish called at 1\n"
    assert parse(text, NAMES) == {"source_settle_us": 12.5, "pass_off": 1, "vth_uv": -300}


@pytest.mark.parametrize("text", [
    "source_settle_us = 12.5\npass_off = x\nvth_uv = 1\n",
    "source_settle_us = 12.5\npass_off = 1 0\nvth_uv = 1\n",
    "source_settle_us = 12.5\npass_off =\nvth_uv = 1\n",
])
def test_parse_garbled_line_fails(text):
    with pytest.raises(ProcedureError, match="garbled"):
        parse(text, NAMES)


def test_parse_missing_or_repeated_line_fails():
    with pytest.raises(ProcedureError, match="no pass_off"):
        parse("source_settle_us = 12.5\nvth_uv = 1\n", NAMES)
    with pytest.raises(ProcedureError, match="twice"):
        parse("source_settle_us = 1\npass_off = 1\npass_off = 0\nvth_uv = 1\n", NAMES)


# ----------------------------------------------------------------------------
# Tools that fail or are missing
# ----------------------------------------------------------------------------

def tools_folder(tmp_path, vvp=True):
    """A PATH folder holding iverilog, and vvp only when asked."""
    folder = tmp_path / "bin"
    folder.mkdir()
    for tool in ("iverilog", "vvp") if vvp else ("iverilog",):
        os.symlink(shutil.which(tool), folder / tool)
    return str(folder)


def test_missing_vvp_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", tools_folder(tmp_path, vvp=False))
    with pytest.raises(ProcedureError, match="vvp is not on the PATH"):
        procedure(PLUS, str(tmp_path / "run"), ROOT)


def test_missing_iverilog_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ProcedureError, match="iverilog is not on the PATH"):
        procedure(PLUS, str(tmp_path / "run"), ROOT)


@pytest.mark.parametrize("case, message", [
    ("procedure_garbled.txt", "garbled"),
    ("procedure_short.txt", "no vth_uv, hold_ones"),
    ("procedure_never_zero.txt", "never reads 0"),
])
def test_bad_vvp_output_fails(tmp_path, monkeypatch, case, message):
    monkeypatch.setenv("PATH", os.path.join(CASES, "fake_vvp") + os.pathsep + tools_folder(tmp_path, vvp=False))
    monkeypatch.setenv("FAKE_VVP_OUTPUT", os.path.join(CASES, case))
    with pytest.raises(ProcedureError, match=message):
        procedure(PLUS, str(tmp_path / "run"), ROOT)


def test_failing_model_run_fails(tmp_path):
    params = tmp_path / "short.params"
    with open(PLUS) as handle:
        params.write_text("".join(line for line in handle if not line.startswith("det_nut")))
    tester = ModelTester(ROOT, str(tmp_path / "run"), str(params))
    with pytest.raises(ProcedureError, match="vvp failed"):
        tester.run(0.2, "working", 0)


def test_failing_compile_fails(tmp_path):
    for source in ("rtl/test_sequencer.sv", "model/bobsled_tx.sv"):
        (tmp_path / os.path.dirname(source)).mkdir(exist_ok=True)
        shutil.copy(os.path.join(ROOT, source), tmp_path / source)
    (tmp_path / "model" / "procedure_bench.sv").write_text("module procedure_bench;\n  wire = ;\nendmodule\n")
    with pytest.raises(ProcedureError, match="iverilog failed"):
        ModelTester(str(tmp_path), str(tmp_path / "run"), PLUS)
