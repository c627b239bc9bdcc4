# ----------------------------------------------------------------------------
# test_results.py    README results table from a sign-off run
# ----------------------------------------------------------------------------

from bobsled import results

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| mean VDD current | at most 200 | 100.1 | uA | tt | 100.1 | 100.1 | met on the schematic |
"""


def build_folder(tmp_path, verdict="SIGNOFF OPEN tx"):
    for name in ("tx", "driver"):
        spec = tmp_path / "build" / "signoff" / name / "spec"
        spec.mkdir(parents=True)
        (spec / "table.md").write_text(TABLE.replace("mean VDD current", f"{name} row"))
        (tmp_path / "build" / f"{name}.signoff.log").write_text(f"PASS  lock\n{verdict} {name}\n")
    return tmp_path / "build"


def test_table_replaces_the_marked_section(tmp_path):
    build = build_folder(tmp_path)
    readme = tmp_path / "README.md"
    readme.write_text(f"# title\n\n{results.BEGIN}\nold\n{results.END}\n\n## next\n")
    assert results.main([str(build), "--readme", str(readme)]) == 0
    text = readme.read_text()
    assert "old" not in text
    assert "| tx row | at most 200 | 100.1 |" in text
    assert "| driver row | at most 200 | 100.1 |" in text
    assert text.index("tx row") < text.index("driver row")
    assert "`SIGNOFF OPEN tx tx`" in text
    assert text.endswith("## next\n")


def test_missing_run_or_markers_fail(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("# title\n")
    assert results.main([str(tmp_path / "nothing"), "--readme", str(readme)]) == 1
    build = build_folder(tmp_path)
    assert results.main([str(build), "--readme", str(readme)]) == 1


def test_log_without_verdict_fails(tmp_path):
    build = build_folder(tmp_path)
    (build / "tx.signoff.log").write_text("PASS  lock\nkilled\n")
    readme = tmp_path / "README.md"
    readme.write_text(f"{results.BEGIN}\n{results.END}\n")
    assert results.main([str(build), "--readme", str(readme)]) == 1


def test_missing_driver_run_fails(tmp_path):
    build = build_folder(tmp_path)
    (build / "driver.signoff.log").unlink()
    readme = tmp_path / "README.md"
    readme.write_text(f"{results.BEGIN}\n{results.END}\n")
    assert results.main([str(build), "--readme", str(readme)]) == 1
