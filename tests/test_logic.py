# ----------------------------------------------------------------------------
# test_logic.py    Failure paths of the sequencer's Icarus runner
# ----------------------------------------------------------------------------

import pytest

from bobsled import logic
from bobsled.logic import LogicError


# ----------------------------------------------------------------------------
# Figures read from a run
# ----------------------------------------------------------------------------

def test_figure_is_read_from_its_own_line():
    assert logic.figure("die good: passes\nbench_failures = 3\n", "bench_failures", "run") == 3


def test_missing_figure_fails():
    with pytest.raises(LogicError):
        logic.figure("die good: passes\n", "bench_failures", "run")


def test_figure_printed_twice_fails():
    with pytest.raises(LogicError):
        logic.figure("bench_failures = 0\nbench_failures = 2\n", "bench_failures", "run")


# ----------------------------------------------------------------------------
# Board with OUTN held
# ----------------------------------------------------------------------------

def test_outn_held_file_changes_only_the_board_line(tmp_path):
    params = tmp_path / "board.params"
    params.write_text("load_ohm 100\noutn_held 0\ncmp_offset 0.001\n")
    held = logic.outn_held_params(str(params), str(tmp_path))
    assert open(held).read() == "load_ohm 100\noutn_held 1\ncmp_offset 0.001\n"


@pytest.mark.parametrize("text", ["load_ohm 100\n", "outn_held 1\n", "outn_held 0\noutn_held 0\n"])
def test_board_without_one_outn_held_0_fails(tmp_path, text):
    params = tmp_path / "board.params"
    params.write_text(text)
    with pytest.raises(LogicError):
        logic.outn_held_params(str(params), str(tmp_path))


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(LogicError):
        logic.outn_held_params(str(tmp_path / "none.params"), str(tmp_path))


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def test_missing_source_fails(tmp_path):
    with pytest.raises(LogicError):
        logic.compile_bench("bench", [str(tmp_path / "missing.sv")], str(tmp_path))


def test_failed_run_fails(tmp_path):
    source = tmp_path / "stop.sv"
    source.write_text("module stop; initial $fatal(1, \"stopped\"); endmodule\n")
    target = logic.compile_bench("stop", [str(source)], str(tmp_path))
    with pytest.raises(LogicError):
        logic.run("stop", target, str(tmp_path))
