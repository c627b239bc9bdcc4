# ----------------------------------------------------------------------------
# test_sheet.py    Datasheet table from a run's values
# ----------------------------------------------------------------------------

import pytest

from bobsled import sheet

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"

ENTRIES = {
    "swing": ("output swing, mV pp", "3 corners", "pulse bench"),
    "step":  ("step, dB", "tt, 2 samples", "steps bench", "tx", "step_nominal"),
    "step_nominal": ("step, nominal, dB", "3 corners", "steps bench"),
}


def write_run(folder, name, values, table):
    spec = folder / "signoff" / name / "spec"
    spec.mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},mV,schematic"
                                                 for row, where, value in values]
    (spec / "values.csv").write_text("\n".join(lines) + "\n")
    (spec / "table.md").write_text(HEADER + "".join(
        f"| {row} | {limit} | 0 | mV | tt | 0 | 0 | {status} |\n" for row, limit, status in table))


def make_build(folder, swing_order=(("tt", 500.0), ("ss_cold", 420.0), ("ff_hot", 610.0))):
    values = [("swing", where, value) for where, value in swing_order]
    values += [("step", "tt_sample_1", 6.5), ("step", "tt_sample_2", 4.2)]
    values += [("step_nominal", "tt", 5.9), ("step_nominal", "ss_cold", 5.1), ("step_nominal", "ff_hot", 6.2)]
    table = [("swing", "at least 300", "met on the schematic"),
             ("step", "at least 4.5, at most 7.5", "missed on the schematic"),
             ("step_nominal", "at least 4.5, at most 7.5", "met on the schematic")]
    write_run(folder, "tx", values, table)
    return {"tx": sheet.read_rows(folder, "tx")}


def cells(text, parameter):
    start = text.index(f"   * - {parameter}")
    return [line.split("- ", 1)[1] for line in text[start:start + 8]]


@pytest.mark.parametrize("order", [
    (("tt", 500.0), ("ss_cold", 420.0), ("ff_hot", 610.0)),
    (("ff_hot", 610.0), ("ss_cold", 420.0), ("tt", 500.0)),
])
def test_least_typical_greatest_in_either_order(tmp_path, order):
    runs = make_build(tmp_path, order)
    text = sheet.table(runs, ENTRIES)
    row = cells(text, "output swing, mV pp")
    assert row == ["output swing, mV pp", "3 corners", "420", "500", "610", "at least 300",
                   "pulse bench", "met"]


def test_sample_row_takes_its_typical_from_the_nominal_row(tmp_path):
    text = sheet.table(make_build(tmp_path), ENTRIES)
    row = cells(text, "step, dB")
    assert row[2:5] == ["4.2", "5.9", "6.5"]
    assert row[7] == "missed"


def test_several_tt_values_give_a_range(tmp_path):
    write_run(tmp_path, "tx", [("swing", "tt", 90.1), ("swing", "tt", 88.0), ("swing", "ss_cold", 92.0)],
              [("swing", "70 to 100", "met on the schematic")])
    text = sheet.table({"tx": sheet.read_rows(tmp_path, "tx")}, {"swing": ENTRIES["swing"]})
    assert cells(text, "output swing, mV pp")[2:5] == ["88", "88 to 90.1", "92"]


def test_stretch_miss_is_named(tmp_path):
    write_run(tmp_path, "tx", [("swing", "tt", 1.0)], [("swing", "at most 0.5", "missed on the schematic (stretch)")])
    text = sheet.table({"tx": sheet.read_rows(tmp_path, "tx")}, {"swing": ENTRIES["swing"]})
    assert cells(text, "output swing, mV pp")[7] == "missed, stretch"


def test_row_table_that_does_not_match_fails(tmp_path):
    write_run(tmp_path, "tx", [("swing", "tt", 1.0), ("step", "tt", 2.0)],
              [("swing", "at least 300", "met")])
    with pytest.raises(sheet.SheetError):
        sheet.read_rows(tmp_path, "tx")


def test_missing_values_fail(tmp_path):
    with pytest.raises(sheet.SheetError):
        sheet.read_rows(tmp_path, "tx")


def test_garbled_value_fails(tmp_path):
    write_run(tmp_path, "tx", [("swing", "tt", "n/a")], [("swing", "at least 300", "met")])
    with pytest.raises(sheet.SheetError):
        sheet.read_rows(tmp_path, "tx")


def test_unknown_status_fails(tmp_path):
    write_run(tmp_path, "tx", [("swing", "tt", 1.0)], [("swing", "at least 300", "not run")])
    with pytest.raises(sheet.SheetError):
        sheet.table({"tx": sheet.read_rows(tmp_path, "tx")}, {"swing": ENTRIES["swing"]})


def test_row_without_entry_fails(tmp_path):
    runs = make_build(tmp_path)
    with pytest.raises(sheet.SheetError, match="step_nominal"):
        sheet.table(runs, {"swing": ENTRIES["swing"], "step": ENTRIES["step"]})


def test_entry_without_row_fails(tmp_path):
    runs = make_build(tmp_path)
    with pytest.raises(sheet.SheetError, match="gain"):
        sheet.table(runs, {**ENTRIES, "gain": ("gain, dB", "tt", "bench")})


def test_sheet_without_markers_fails(tmp_path):
    make_build(tmp_path)
    write_run(tmp_path, "driver", [("driver_swing", "tt", 600.0)], [("driver_swing", "at least 300", "met")])
    page = tmp_path / "sheet.rst"
    page.write_text("no markers here\n")
    assert sheet.main([str(tmp_path), "--run", "a run", "--sheet", str(page)]) == 1


def test_row_at_a_point_of_the_range_takes_its_typical_from_the_tt_process(tmp_path):
    order = (("tt temp=85 vdd=1.08", 450.0), ("ss_cold temp=85 vdd=1.08", 366.0),
             ("ff_hot temp=85 vdd=1.08", 418.0))
    text = sheet.table(make_build(tmp_path, order), ENTRIES)
    assert cells(text, "output swing, mV pp")[2:5] == ["366", "450", "450"]
