"""Datasheet script tests."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "datasheet"
SPEC = CASES / "spec"
CORE_SPEC = CASES / "core_spec"

# Load the script as a module, since doc/ is no package
loader = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
datasheet = importlib.util.module_from_spec(loader)
loader.loader.exec_module(datasheet)


def macro():
    return datasheet.read_configuration(CASES / "tiny.toml", "macro")


def by_name(results):
    return {result.row.name: result for result in results}


def table(results):
    return {line.split(" | ")[0].strip("| "): line for line in datasheet.table_lines(results)[2:]}


@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_worst_figure_is_picked_in_either_order(order):
    values = datasheet.read_values(SPEC / "values.csv")
    if order == "reversed":
        values.reverse()
    results = by_name(datasheet.results_of(macro(), values))
    expected = {
        "floor": (1.05, "slow"),
        "ceiling": (1.5, "fast"),
        "window": (3.025, "fast"),
        "startup_samples": (0.95, "slow sample 2"),
    }
    for name, (value, where) in expected.items():
        worst = results[name].worst
        print(f"{order}: {name} worst {worst.value} at {worst.where}")
        assert (worst.value, worst.where) == (value, where)


def test_status_and_source_of_each_row():
    values = datasheet.read_values(SPEC / "values.csv")
    results = by_name(datasheet.results_of(macro(), values, core_extracted=True))
    expected = {
        "floor": ("met", "transistors, extracted core"),
        "ceiling": ("met", "transistors, extracted core"),
        "window": ("met", "transistors, extracted core"),
        "unmeasured": ("not measured", "transistors, extracted core"),
        "agreement": ("not measured", "model"),
        "partial": ("met where measured, no figure at fast", "transistors, extracted core"),
        "startup_samples": ("missed", "transistors, extracted core"),
        "stretch_jitter": ("missed (stretch)", "transistors, extracted core"),
    }
    for name, (status, source) in expected.items():
        print(f"{name}: {results[name].status()}, {results[name].source}")
        assert results[name].status() == status
        assert results[name].source == source
    assert results["startup_samples"].covered() == "slow, 3 samples"

    # a run whose benches held the schematic core says so
    schematic = by_name(datasheet.results_of(macro(), values, core_extracted=False))
    assert schematic["floor"].source == "transistors, schematic"


def test_core_extracted_reads_the_cell_lists(tmp_path):
    for bench, header in (("span", "* vco_core, extracted by Magic"), ("duty", "* vco_core, extracted by Magic")):
        (tmp_path / bench / "typ").mkdir(parents=True)
        (tmp_path / bench / "typ" / "cells.spice").write_text(f"* The cells of bench {bench}\n{header}\n")
    assert datasheet.core_extracted(tmp_path)
    (tmp_path / "duty" / "typ" / "cells.spice").write_text("* The cells of bench duty\n* vco_core\n")
    assert not datasheet.core_extracted(tmp_path)
    assert not datasheet.core_extracted(tmp_path / "missing")


def test_missing_figure_reads_no_figure():
    lines = table(datasheet.results_of(macro(), datasheet.read_values(SPEC / "values.csv")))
    print(lines["unmeasured"])
    print(lines["agreement"])
    for name in ("unmeasured", "agreement"):
        fields = [field.strip() for field in lines[name].strip("|").split("|")]
        assert fields[3] == "no figure"
        assert fields[7] == "not measured"
    assert "| 1.05 GHz | slow |" in lines["floor"]
    assert "| at least 1 GHz |" in lines["floor"]
    assert "| 2.97 to 3.03 |" in lines["window"]


@pytest.mark.parametrize("name", ["values.csv", "header.csv", "fields.csv", "nan.csv"])
def test_garbled_values_are_refused(name):
    with pytest.raises(datasheet.DatasheetError) as error:
        datasheet.read_values(CASES / "garbled" / name)
    print(f"{name}: {error.value}")


def test_figure_in_another_unit_is_refused():
    values = [datasheet.Value("floor", "typ", 1200.0, "MHz", "configured")]
    with pytest.raises(datasheet.DatasheetError) as error:
        datasheet.check_units(macro(), values)
    print(error.value)


def test_script_fails_on_garbled_or_missing_values(tmp_path, capsys):
    garbled = datasheet.main(["--spec", str(CASES / "garbled"), "--core-spec", str(CORE_SPEC)])
    missing = datasheet.main(["--spec", str(tmp_path), "--core-spec", str(CORE_SPEC)])
    errors = capsys.readouterr().err
    print(errors)
    assert garbled != 0 and missing != 0
    assert "is not a number" in errors and "file not found" in errors


def test_results_replace_only_the_marked_part(tmp_path):
    page = tmp_path / "datasheet.md"
    page.write_text(f"# cinchclock datasheet\n\nBefore.\n\n{datasheet.BEGIN}\nold table\n{datasheet.END}\n\nAfter.\n")
    datasheet.write_results(page, "new table")
    text = page.read_text()
    print(text)
    assert text == f"# cinchclock datasheet\n\nBefore.\n\n{datasheet.BEGIN}\nnew table\n{datasheet.END}\n\nAfter.\n"

    # Refuse a page whose end marker is gone
    page.write_text(f"{datasheet.BEGIN}\nold table\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.write_results(page, "new table")


def test_whole_datasheet_from_the_tiny_run(tmp_path):
    from PIL import Image

    results, plots = datasheet.make_datasheet(SPEC, CORE_SPEC, doc=tmp_path, macro_config=CASES / "tiny.toml",
                                              core_config=CASES / "tiny_core.toml")
    notes = {plot.name: " ".join(plot.notes) for plot in plots}
    print(notes)

    # Check the plots and what they leave out
    assert all(plot.drawn for plot in plots)
    assert "no slow curve" in notes["frequency_vs_vctrl.png"]
    assert "measurement failed" in notes["duty_corners.png"]
    assert "no model spread at slow" in notes["mismatch.png"]
    assert "no settling curve at VCTRL = 0.3 V" in notes["wake.png"], "the tiny wake records are too short to settle"
    for plot in plots:
        image = Image.open(tmp_path / plot.name)
        assert image.text["Software"] == "doc/datasheet.py"
        assert image.text["Source"] == "tests/cases/datasheet/spec"

    # Check the page
    text = (tmp_path / "datasheet.md").read_text()
    print(text)
    assert text.startswith("# cinchclock datasheet\n")
    assert "| core_ratio |" in text and "| extracted core |" in text
    assert "The model bench names commit 0123abc." in text
    assert "`tests/cases/datasheet/spec`" in text
    assert len(results) == 9


def test_missing_input_removes_an_old_plot(tmp_path):
    spec = tmp_path / "spec"
    spec.mkdir()
    (spec / "values.csv").write_text((SPEC / "values.csv").read_text())
    (tmp_path / "wake.png").write_bytes(b"an older plot")
    _, plots = datasheet.make_datasheet(spec, CORE_SPEC, doc=tmp_path, macro_config=CASES / "tiny.toml",
                                        core_config=CASES / "tiny_core.toml")
    assert not any(plot.drawn for plot in plots)
    assert not (tmp_path / "wake.png").exists()
    text = (tmp_path / "datasheet.md").read_text()
    print(text)
    assert "- `wake.png`: not drawn" in text
    assert "- `mismatch.png`: not drawn" in text
