# ----------------------------------------------------------------------------
# test_readme_table.py  README results table against a hand-made values.csv
# ----------------------------------------------------------------------------
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TOOL = ROOT / "tools" / "readme_table.py"
CONFIG = CASES / "readme_ouruwb.toml"
DRAWN = CASES / "readme_drawn.toml"
VALUES = CASES / "readme_values.csv"
SCHEMATIC = CASES / "readme_schematic.csv"
sys.path.insert(0, str(ROOT / "tools"))
import readme_table  # noqa: E402

BEGIN, END = "<!-- results:begin -->", "<!-- results:end -->"
CORNERS = ["tt", "ss", "ss_cold", "ff", "ff_slowrc"]

# cells from readme_values.txt
EXPECTED = {
    "peak_s21": ["≥ 9 dB", "14.67", "14.17", "9.5", "15.02", "12.25", "schematic"],
    "peak_s21_mismatch": ["≥ 9 dB", "14.42 (worst of 3)", "n/a", "n/a", "n/a", "n/a", "schematic"],
    "flatness": ["≤ 3 dB", "1.97", "1.9", "2.95", "2.31 (worst of 3)", "pending", "schematic"],
    "mu": ["> 1", "1.112", "pending", "pending", "pending", "pending", "schematic"],
    "power": ["≤ 26 mW", "19.4", "n/a", "n/a", "n/a", "n/a", "schematic"],
    "iip3": ["≥ -12 dBm (stretch)", "pending", "pending", "pending", "pending", "pending", "pending"],
    "vce_iref_off (own row)": ["≤ 1.5 V", "1.337 (85 C)", "1.305 (-40 C)", "1.45 (85 C)",
                               "1.341 (85 C)", "1.2 (1 of 2 not measured)", "schematic"],
}


def readme_copy(tmp_path, markers=True):
    readme = tmp_path / "README.md"
    text = (ROOT / "README.md").read_text()
    if not markers:
        text = text.replace(BEGIN, "").replace(END, "")
    readme.write_text(text)
    return readme


def run_tool(values, readme, config=CONFIG, run="test run", schematic=None):
    extra = ["--schematic", str(schematic)] if schematic else []
    return subprocess.run([sys.executable, str(TOOL), str(values), run, "--readme", str(readme),
                           "--config", str(config), *extra], cwd=ROOT, capture_output=True, text=True,
                          timeout=60)


def configured(tmp_path):
    """readme_values.csv as a run of the configured netlists."""
    values = tmp_path / "configured.csv"
    values.write_text(VALUES.read_text().replace(",schematic\n", ",configured\n"))
    return values


def table(readme):
    """{row: [limit, corner cells..., label]} and the header of the table between the markers."""
    block = readme.read_text().split(BEGIN, 1)[1].split(END, 1)[0]
    lines = [line for line in block.splitlines() if line.startswith("|")]
    split = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines]
    header, body = split[0], split[2:]
    return header, {cells[0]: cells[1:-1] for cells in body}


# -- the table ---------------------------------------------------------------

def test_table_by_hand(tmp_path):
    readme = readme_copy(tmp_path)
    r = run_tool(VALUES, readme)
    assert r.returncode == 0, r.stderr
    header, rows = table(readme)
    assert header == ["row", "limit", *CORNERS, "label", "run"]
    assert rows == EXPECTED


def test_lines_in_reverse_order(tmp_path):
    # same table, lines reversed
    head, *lines = VALUES.read_text().splitlines()
    values = tmp_path / "values.csv"
    values.write_text("\n".join([head, *reversed(lines)]) + "\n")
    readme = readme_copy(tmp_path)
    r = run_tool(values, readme)
    assert r.returncode == 0, r.stderr
    assert table(readme)[1] == EXPECTED


def test_text_outside_markers_kept(tmp_path):
    readme = readme_copy(tmp_path)
    before = readme.read_text()
    assert run_tool(VALUES, readme).returncode == 0
    after = readme.read_text()
    assert after.split(BEGIN)[0] == before.split(BEGIN)[0]
    # after the results, only the margin table's block may change
    mb, me = "<!-- margins:begin -->", "<!-- margins:end -->"
    tail_after, tail_before = after.split(END)[1], before.split(END)[1]
    assert tail_after.split(mb)[0] == tail_before.split(mb)[0]
    assert tail_after.split(me)[1] == tail_before.split(me)[1]
    assert f"from {VALUES.relative_to(ROOT)}; do not edit by hand" in after


def test_project_configuration(tmp_path):
    # project's config, real README untouched
    real = (ROOT / "README.md").read_bytes()
    limits = tomllib.loads((ROOT / "signoff" / "ouruwb.limits.toml").read_text())
    own = tomllib.loads((ROOT / "signoff" / "ouruwb.toml").read_text())
    readme = readme_copy(tmp_path)
    r = run_tool(VALUES, readme, config=ROOT / "signoff" / "ouruwb.toml")
    assert r.returncode == 0, r.stderr
    header, rows = table(readme)
    locked = [corner["name"] for corner in limits["corner"]]
    assert header[2:-2] == locked + [corner["name"] for corner in own.get("corner", [])]
    assert rows["peak_s21"][1:len(locked) + 1] == EXPECTED["peak_s21"][1:-1]
    assert (ROOT / "README.md").read_bytes() == real


# -- extracted figures beside the schematic's --------------------------------

def test_configured_with_layout_is_extracted(tmp_path):
    readme = readme_copy(tmp_path)
    r = run_tool(configured(tmp_path), readme, config=DRAWN)
    assert r.returncode == 0, r.stderr
    rows = table(readme)[1]
    # the project's own corner x_hot has no line, so it reads pending
    assert rows["peak_s21"] == EXPECTED["peak_s21"][:-1] + ["pending", "extracted"]
    assert rows["iip3"][-1] == "pending"


def test_configured_without_layout_is_schematic(tmp_path):
    readme = readme_copy(tmp_path)
    assert run_tool(configured(tmp_path), readme).returncode == 0
    assert table(readme)[1] == EXPECTED


def test_schematic_column(tmp_path):
    readme = readme_copy(tmp_path)
    r = run_tool(configured(tmp_path), readme, config=DRAWN, schematic=SCHEMATIC)
    assert r.returncode == 0, r.stderr
    header, rows = table(readme)
    assert header == ["row", "limit", *CORNERS, "x_hot", "label", "tt, schematic", "run"]
    column = {name: cells[-1] for name, cells in rows.items()}
    assert column == {"peak_s21": "15.1", "peak_s21_mismatch": "14.9",
                      "flatness": "1.8", "mu": "1.2", "power": "pending", "iip3": "pending",
                      "vce_iref_off (own row)": "1.36 (-40 C)"}
    assert [cells[-2] for cells in rows.values()].count("extracted") == 6


def test_drawn_only_bench_has_no_schematic_figure(tmp_path):
    rows = [{"name": "nf_wired", "figure": "wired.nf_max_db", "max": 5.5, "unit": "dB"},
            {"name": "nf", "figure": "noise.nf_max_db", "max": 5.5, "unit": "dB"}]
    found = {"nf_wired": [("tt", 4.0, "configured")], "nf": [("tt", 3.8, "configured")]}
    schematic = {"nf": [("tt", 3.5, "schematic")]}
    lines = readme_table.table_lines(["tt"], rows, found, "run", True, schematic, ("wired",))
    assert lines[2].split("|")[-3].strip() == "n/a"
    assert lines[3].split("|")[-3].strip() == "3.5"

    # a schematic line for such a bench is a run that should not exist
    schematic["nf_wired"] = [("tt", 4.1, "schematic")]
    with pytest.raises(readme_table.TableError, match="needs the drawing"):
        readme_table.table_lines(["tt"], rows, found, "run", True, schematic, ("wired",))


def test_schematic_column_refuses_an_extracted_run(tmp_path):
    readme = readme_copy(tmp_path)
    before = readme.read_text()
    r = run_tool(configured(tmp_path), readme, config=DRAWN, schematic=configured(tmp_path))
    assert r.returncode == 1 and "schematic run" in r.stderr
    assert readme.read_text() == before


def test_unknown_netlist_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text(VALUES.read_text().replace("peak_s21,tt,14.67,dB,schematic", "peak_s21,tt,14.67,dB,guessed"))
    readme = readme_copy(tmp_path)
    r = run_tool(values, readme)
    assert r.returncode == 1 and "guessed" in r.stderr


# -- the point of an `at` row ------------------------------------------------

def test_point_label():
    row = {"at": {"vdd": 1.98, "temp": [85, -40]}}
    assert readme_table.point_label(row, {"temp": "-40", "vdd": "1.98"}) == "-40 C"
    assert readme_table.point_label(row, {}) == ""
    row = {"at": {"cload": ["1p", "4p"]}}
    assert readme_table.point_label(row, {"cload": "4p"}) == "cload=4p"
    # two varied keys too wide
    row = {"at": {"vdd": [1.62, 1.98], "temp": [85, -40]}}
    assert readme_table.point_label(row, {"temp": "85", "vdd": "1.98"}) == ""


def test_where_parsing():
    assert readme_table.parse_where("ss_cold") == ("ss_cold", {})
    assert readme_table.parse_where("tt sample 12") == ("tt", {})
    assert readme_table.parse_where("ff temp=85 vdd=1.98") == ("ff", {"temp": "85", "vdd": "1.98"})
    with pytest.raises(readme_table.TableError):
        readme_table.parse_where("tt extra")
    with pytest.raises(readme_table.TableError):
        readme_table.parse_where(" ")


# -- inputs that must fail ---------------------------------------------------

def test_missing_csv_fails(tmp_path):
    readme = readme_copy(tmp_path)
    before = readme.read_text()
    r = run_tool(tmp_path / "none.csv", readme)
    assert r.returncode == 1 and "missing" in r.stderr
    assert readme.read_text() == before


def test_missing_markers_fail(tmp_path):
    readme = readme_copy(tmp_path, markers=False)
    before = readme.read_text()
    r = run_tool(VALUES, readme)
    assert r.returncode == 1 and "markers" in r.stderr
    assert readme.read_text() == before


def test_missing_readme_fails(tmp_path):
    r = run_tool(VALUES, tmp_path / "README.md")
    assert r.returncode == 1 and "missing" in r.stderr


@pytest.mark.parametrize("text", [
    "",
    "# comment\nrow,where,value,unit,netlist\npeak_s21,tt,14.67,dB,schematic\n",
    "name,corner,value\npeak_s21,tt,14.67\n",
    "row,where,value,unit,netlist\npeak_s21,tt,fourteen,dB,schematic\n",
    "row,where,value,unit,netlist\npeak_s21,tt,14.67\n",
    "row,where,value,unit,netlist\npeak_s21,tt extra,14.67,dB,schematic\n",
])
def test_garbled_csv_fails(tmp_path, text):
    values = tmp_path / "values.csv"
    values.write_text(text)
    readme = readme_copy(tmp_path)
    before = readme.read_text()
    r = run_tool(values, readme)
    assert r.returncode == 1 and r.stderr.startswith("readme_table: ")
    assert readme.read_text() == before


def test_model_rows_say_model(tmp_path):
    values = configured(tmp_path)
    values.write_text(values.read_text() + "iip3,tt,-6.14,dBm,configured\n")
    readme = readme_copy(tmp_path)
    r = run_tool(values, readme, config=DRAWN)
    assert r.returncode == 0, r.stderr
    rows = table(readme)[1]
    assert rows["iip3"][1] == "-6.14"
    assert rows["iip3"][-1] == "model, on extracted block decks"
    assert rows["peak_s21"][-1] == "extracted"


def test_margin_table_gives_each_gating_row_its_worst_and_margin(tmp_path):
    corners, rows, _ = readme_table.read_rows(CONFIG)
    found = readme_table.read_values(VALUES)
    lines = readme_table.margin_lines(rows, found)
    by_row = {line.split(" | ")[0].lstrip("| "): line for line in lines[2:]}
    assert "iip3" not in by_row                               # stretch rows gate nothing
    # peak_s21 (min 9): worst 9.5 at ss_cold in readme_values.csv, margin +0.5
    assert "| 9.5 dB | ss_cold | +0.5 dB, met |" in by_row["peak_s21"]
    # flatness (max 3): worst 2.95 at ss_cold, margin +0.05
    assert "| 2.95 dB | ss_cold | +0.05 dB, met |" in by_row["flatness"]
    # vce_iref_off: worst 1.45 V at ss_cold, 85 C
    assert "| 1.45 V | ss_cold 85 C 1.98 V |" in by_row["vce_iref_off (own row)"]


def test_margin_table_written_between_its_markers(tmp_path):
    readme = readme_copy(tmp_path)
    text = readme.read_text()
    assert "<!-- margins:begin -->" in text, "the README has no margin markers"
    r = run_tool(VALUES, readme)
    assert r.returncode == 0, r.stderr
    block = readme.read_text().split("<!-- margins:begin -->", 1)[1].split("<!-- margins:end -->", 1)[0]
    assert "| row | limit | worst | where | margin |" in block
    assert "| peak_s21 | ≥ 9 dB | 9.5 dB | ss_cold | +0.5 dB, met |" in block
