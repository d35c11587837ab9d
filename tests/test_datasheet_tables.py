# ==============================================================================
# test_datasheet_tables.py   Known answers for the datasheet table generator
# ==============================================================================
import os
import shutil
import sys

import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "doc"))
import datasheet_tables as tables  # noqa: E402

CASES = os.path.join(HERE, "cases")
PROJECT = os.path.join(CASES, "datasheet_project")
ROOT = os.path.join(HERE, "..")


def run_folder(tmp_path, text=None, name="mini"):
    spec = tmp_path / "run" / name / "spec"
    spec.mkdir(parents=True)
    if text is None:
        shutil.copy(os.path.join(PROJECT, "mini_table.md"), spec / "table.md")
    else:
        (spec / "table.md").write_text(text)
    return str(tmp_path / "run")


def sheet(run):
    return tables.Datasheet(run, configs=("signoff/mini.toml",), root=PROJECT)


TABLE = open(os.path.join(PROJECT, "mini_table.md")).read()


# ==============================================================================
# Reading a table
# ==============================================================================
def test_ci_table_known_rows():
    rows = tables.read_table(os.path.join(CASES, "datasheet_table_26af92f.md"))
    assert len(rows) == 33
    ready = rows["Ready after enable"]
    assert (ready["worst"], ready["unit"], ready["where"], ready["word"]) == ("83.041", "ns", "tt", "met")
    spread = rows["Static phase error under mismatch, mean and three sigma, untrimmed"]
    assert (spread["worst"], spread["word"], spread["stretch"]) == ("55.05", "missed", True)
    model = rows["Model wake-to-lock time against the transistors"]
    assert (model["worst"], model["word"]) == ("", "not measured")


def test_escaped_bar_stays_in_the_row_name(tmp_path):
    rows = tables.read_table(os.path.join(PROJECT, "mini_table.md"))
    assert rows["Hold-off | after a bad sample"]["worst"] == "19.5"


def test_missing_table_fails(tmp_path):
    with pytest.raises(tables.TableError, match="no table"):
        tables.read_table(str(tmp_path / "table.md"))


@pytest.mark.parametrize("change", [
    ("| Row | Limit |", "| Row | Bound |"),
    ("| 12.5 | dB |", "| 12.5x | dB |"),
    ("| 12.5 | dB |", "| 12.5 |"),
    ("met on the schematic |", "passed |"),
    ("|  | % |  |  |  | not measured |", "|  | % |  |  |  | met |"),
    ("| 6.25 | ns | ff_hot full=1 | 3 | 6.25 | missed", "| 6.25 | ns | ff_hot full=1 | 3 | 6.25 | not measured"),
    ("|---|---|---|---|---|---|---|---|\n", ""),
])
def test_garbled_table_fails(tmp_path, change):
    path = tmp_path / "table.md"
    assert change[0] in TABLE
    path.write_text(TABLE.replace(change[0], change[1], 1))
    with pytest.raises(tables.TableError):
        tables.read_table(str(path))


def test_repeated_row_fails(tmp_path):
    lines = TABLE.splitlines()
    path = tmp_path / "table.md"
    path.write_text("\n".join(lines + [lines[3]]) + "\n")
    with pytest.raises(tables.TableError, match="twice"):
        tables.read_table(str(path))


def test_empty_table_fails(tmp_path):
    path = tmp_path / "table.md"
    path.write_text("\n".join(TABLE.splitlines()[:3]) + "\n")
    with pytest.raises(tables.TableError, match="no rows"):
        tables.read_table(str(path))


# ==============================================================================
# Conditions and netlists
# ==============================================================================
def test_where_words():
    assert tables.where_words("tt fref=1140000000.0") == "tt, 1.14 GHz"
    assert tables.where_words("ff_hot full=1") == "ff_hot, rail-to-rail input"
    assert tables.where_words("ss_cold duty=45 full=0 probe=0") == "ss_cold, 45 % duty, 0.6 V input, probe=0"
    assert tables.where_words("tt, 3sigma of 16 samples") == "tt, 3sigma of 16 samples"


def test_deck_cells_through_parent_and_continuation():
    library = {"amp", "osc", "latch"}
    assert tables.deck_cells("benches/loop.sp", library, PROJECT) == ["amp", "osc"]
    assert tables.deck_cells("benches/latch_only.sp", library, PROJECT) == ["latch"]


def test_missing_include_fails(tmp_path):
    (tmp_path / "deck.sp").write_text("title\n.include cells/none.spice\n.end\n")
    with pytest.raises(tables.TableError, match="no netlist"):
        tables.deck_cells("deck.sp", {"amp"}, str(tmp_path))


def test_bench_netlist_kinds():
    _, _, settings = tables.load_config("signoff/mini.toml", PROJECT)
    assert tables.bench_netlist("loop", settings, PROJECT) == ("mixed", ["amp"], ["osc"])
    assert tables.bench_netlist("latch_only", settings, PROJECT) == ("schematic", ["latch"], [])
    assert tables.bench_netlist("model", settings, PROJECT)[0] == "model"
    assert tables.bench_netlist("absent", settings, PROJECT)[0] == "no bench"


# ==============================================================================
# Matching rows and writing
# ==============================================================================
def test_rows_matched_with_limits_and_sources(tmp_path):
    data = sheet(run_folder(tmp_path))
    gain = data.row("mini:spec:gain")
    assert (gain["limit"], gain["worst"], gain["where"], gain["status"]) == ("min 10", "12.5", "ss_cold, 1.14 GHz", "met")
    assert gain["netlist"] == "mixed A" and not gain["open"]
    delay = data.row("mini:spec:delay")
    assert (delay["limit"], delay["status"]) == ("max 5", "missed")
    offset = data.row("mini:spec:offset_3sigma")
    assert (offset["limit"], offset["worst"], offset["stretch"], offset["open"]) == ("-15 to 15", "-20.5", True, True)
    hold = data.row("mini:spec:hold")
    assert (hold["limit"], hold["netlist"]) == ("12 to 20", "schematic")


def test_row_without_figure_reads_not_measured(tmp_path):
    data = sheet(run_folder(tmp_path))
    model = data.row("mini:spec:model_agreement")
    assert (model["worst"], model["status"], model["open"]) == ("not measured", "not measured", True)
    text = tables.characteristics_text(data, "cmd", "a test run")
    line = next(line for line in text.splitlines() if line.startswith("Model against transistors"))
    assert "not measured" in line and " met" not in line


def test_row_missing_from_run_reads_not_measured(tmp_path):
    lines = [line for line in TABLE.splitlines() if not line.startswith("| Loop gain")]
    data = sheet(run_folder(tmp_path, "\n".join(lines) + "\n"))
    assert data.row("mini:spec:gain")["status"] == "not measured"


def test_stale_limit_fails(tmp_path):
    run = run_folder(tmp_path, TABLE.replace("at most 5 |", "at most 6 |"))
    with pytest.raises(tables.TableError, match="limit"):
        sheet(run)


def test_row_unknown_to_the_configuration_fails(tmp_path):
    run = run_folder(tmp_path, TABLE + "| Extra row | at most 1 | 0 |  | tt | 0 | 0 | met |\n")
    with pytest.raises(tables.TableError, match="lacks"):
        sheet(run)


def test_missing_run_fails(tmp_path):
    with pytest.raises(tables.TableError, match="no table"):
        sheet(str(tmp_path))


def test_written_tables_name_the_run(tmp_path):
    data = sheet(run_folder(tmp_path))
    text = tables.characteristics_text(data, "python3 doc/datasheet_tables.py --run X", "the test run")
    head = text.splitlines()[:6]
    assert "Generated" in head[3] and "--run X" in head[4] and "the test run" in head[5]
    assert "mixed A  osc        amp" in text
    opened = tables.open_text(data, "cmd", "the test run")
    assert "-20.5 ps at tt, 3sigma of 16 samples (missed)" in opened
    assert "``fault_model``" in opened and "see the reason" in opened


def test_pending_without_reason_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("mini:spec:gain\n")
    with pytest.raises(tables.TableError, match="reason"):
        tables.read_pending(str(path))


def test_project_configuration_reads_the_ci_table(tmp_path):
    run = run_folder(tmp_path, open(os.path.join(CASES, "datasheet_table_26af92f.md")).read(), "fatrill")
    data = tables.Datasheet(run, configs=("signoff/fatrill.toml",), root=ROOT)
    assert data.row("fatrill:spec:ready_time")["worst"] == "83.041"
    assert data.row("fatrill:spec:bias_startup")["netlist"] == "schematic"


def test_command_writes_both_files_or_none(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    out = tmp_path / "doc"
    out.mkdir()
    arguments = ["datasheet_tables.py", "--label", "a test run", "--out-dir", str(out)]
    assert tables.main(arguments + ["--run", str(tmp_path / "none")]) == 1
    assert list(out.iterdir()) == []
    run = run_folder(tmp_path, open(os.path.join(CASES, "datasheet_table_26af92f.md")).read(), "fatrill")
    assert tables.main(arguments + ["--run", run]) == 1
    assert list(out.iterdir()) == []
    spec = tmp_path / "run" / "vco_core" / "spec"
    spec.mkdir(parents=True)
    (spec / "table.md").write_text(
        "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
        "|---|---|---|---|---|---|---|---|\n"
        "| Spread of consecutive output periods over a ring cycle, extracted | at most 5 | 3.97 | ps"
        " | ss_cold | 3.03 | 3.97 | met |\n")
    assert tables.main(arguments + ["--run", run]) == 0
    text = (out / "datasheet_characteristics.rst").read_text()
    assert "from a test run." in text
    assert "Wiring capacitance of the six ring outputs" in text and "not measured" in text
    assert (out / "datasheet_open.rst").read_text().count("* - ``") == len(tables.read_pending(os.path.join(ROOT, "signoff/pending")))
