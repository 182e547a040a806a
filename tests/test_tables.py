import json
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "doc"))
import tables  # noqa: E402

LIMITS = """
kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40

[[spec]]
name = "gain"
about = "Passband gain"
figure = "ac.gain_db"
max = 3
unit = "dB"

[[spec]]
name = "model_fc_low"
about = "Model cutoff error"
figure = "model.fc_low_error_pct"
max = 3
unit = "%"
"""

CONFIG = """
include = "signoff/ip.limits.toml"

[[spec]]
name = "margin"
about = "Phase margin"
figure = "ac.margin_deg"
min = 60
unit = "deg"

[[spec]]
name = "spread"
about = "Cutoff sigma over mean"
figure = "ac.fc_mhz"
samples = 30
statistic = "sigma/mean"
max = 0.02
"""

HEADER = "row,where,value,unit,netlist\n"


def values_csv(gain=(1.0, 2.5), margin=(70.0, 65.0)):
    lines = [f"gain,{corner},{value},dB,schematic" for corner, value in zip(("tt", "ss_cold"), gain)]
    lines += [f"margin,{corner},{value},deg,schematic" for corner, value in zip(("tt", "ss_cold"), margin)]
    lines += ['spread,"tt, sigma/mean of 30 samples",0.0174,,schematic']
    return HEADER + "\n".join(lines) + "\n"


def report(items=None):
    items = items or [{"name": "gain", "status": "pass", "text": "met"},
                      {"name": "model_fc_low", "status": "fail", "text": "there is no [[bench]] named model yet"},
                      {"name": "margin", "status": "pass", "text": "met"},
                      {"name": "spread", "status": "pass", "text": "met"}]
    return {"verdict": "OPEN", "inputs": {}, "checks": {"spec": {"items": items, "notes": []}}}


@pytest.fixture
def project(tmp_path, monkeypatch):
    """A project root with one configuration, its run with a bench on an extracted block, and a pending list."""
    monkeypatch.setattr(tables, "ROOT", tmp_path)
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "ip.limits.toml").write_text(LIMITS)
    (tmp_path / "signoff" / "ip.toml").write_text(CONFIG)
    (tmp_path / "signoff" / "pending").write_text("ip:spec:model_fc_low   the model bench is not built yet\n")
    run = tmp_path / "runs" / "ip"
    (run / "netlists").mkdir(parents=True)
    (run / "netlists" / "blk.spice").write_text(".subckt blk a b\n.ends\n")
    (run / "netlists" / "leaf.schematic.spice").write_text(".subckt leaf a b\n.ends\n")
    for corner in ("tt", "ss_cold"):
        (run / "spec" / "ac" / corner).mkdir(parents=True)
        (run / "spec" / "ac" / corner / "cells.spice").write_text(".subckt blk a b\n.ends\n")
        (run / "spec" / "ac" / corner / "run.log").write_text(f"gain_dc              =  -0.5 at= 1e5\nugf_mhz = {0.6 if corner == 'tt' else 1.3}\n")
    (run / "spec" / "values.csv").write_text(values_csv())
    (run / "report.json").write_text(json.dumps(report()))
    return tmp_path


def load(project):
    config = tables.load_config("signoff/ip.toml")
    return tables.load_run(project / "runs", config)


def row(run, name):
    return next(one for one in run.config.rows if one.name == name)


# CONFIGURATION AND RUN

def test_rows_of_the_included_file_are_the_specification(project):
    config = tables.load_config("signoff/ip.toml")
    assert {one.name: one.origin for one in config.rows} == {"gain": "specification", "model_fc_low": "specification",
                                                             "margin": "design", "spread": "design"}
    assert config.corners == ["tt", "ss_cold"]


def test_values_keep_corner_and_statistic(project):
    run = load(project)
    assert [(value.corner, value.value) for value in run.values["gain"]] == [("tt", 1.0), ("ss_cold", 2.5)]
    spread = run.values["spread"][0]
    assert (spread.corner, spread.statistic, spread.samples) == ("tt", "sigma/mean", 30)


# WORST CORNER

@pytest.mark.parametrize("gain, place", [((1.0, 2.5), "ss_cold"), ((2.5, 1.0), "tt")])
def test_worst_of_a_max_row_is_the_largest(project, gain, place):
    (project / "runs" / "ip" / "spec" / "values.csv").write_text(values_csv(gain=gain))
    run = load(project)
    cells = tables.row_cells(run, row(run, "gain"), {})
    assert cells[1] == f"2.50 dB at {place}"


@pytest.mark.parametrize("margin, place", [((70.0, 65.0), "ss_cold"), ((65.0, 70.0), "tt")])
def test_worst_of_a_min_row_is_the_smallest(project, margin, place):
    (project / "runs" / "ip" / "spec" / "values.csv").write_text(values_csv(margin=margin))
    run = load(project)
    assert tables.row_cells(run, row(run, "margin"), {})[1] == f"65.0 deg at {place}"


def test_a_value_past_its_limit_is_marked_missed(project):
    (project / "runs" / "ip" / "spec" / "values.csv").write_text(values_csv(gain=(1.0, 3.5)))
    run = load(project)
    assert tables.row_cells(run, row(run, "gain"), {})[1] == "3.50 dB at ss_cold (missed)"


def test_sigma_over_mean_reads_in_per_cent(project):
    run = load(project)
    spread = row(run, "spread")
    assert tables.row_cells(run, spread, {})[0] == "1.74 % (sigma/mean of 30 samples)"
    assert spread.limit() == "2 % or less"


def test_a_row_without_figures_is_not_measured_with_the_pending_reason(project):
    run = load(project)
    cells = tables.row_cells(run, row(run, "model_fc_low"), tables.read_pending())
    assert cells[:2] == ["not measured", "the model bench is not built yet"]
    assert cells[3] == "model"


def test_source_follows_the_cells_of_the_bench(project):
    run = load(project)
    assert tables.bench_source(run, "ac") == "extracted"
    for corner in ("tt", "ss_cold"):
        (project / "runs" / "ip" / "spec" / "ac" / corner / "cells.spice").write_text(".subckt leaf a b\n.ends\n")
    assert tables.bench_source(run, "ac") == "schematic"


def test_printed_figures_by_corner(project):
    run = load(project)
    assert tables.printed(run, "ac", "ss_cold", "ugf_mhz") == [1.3]
    assert tables.printed(run, "ac", "ff_cold", "ugf_mhz") is None


def test_numbers():
    assert tables.number(19.8537) == "19.9"
    assert tables.number(9.98838) == "9.99"
    assert tables.number(0.000932955) == "0.00093"
    assert tables.number(-0.0479) == "-0.048"
    assert tables.number(56163.0069) == "56,163"


# RUNS THAT GAVE NO VALUE

def void_margin(project, corner):
    """signoff voids the margin row when its run at one corner gives no value, and writes no value of it."""
    items = [dict(item) for item in report()["checks"]["spec"]["items"]]
    items[2].update(status="fail", text=f"1 of 2 runs gave no value: at {corner}, the measure pm found nothing; see run.log")
    (project / "runs" / "ip" / "report.json").write_text(json.dumps(report(items)))
    (project / "runs" / "ip" / "spec" / "values.csv").write_text(values_csv(margin=()))
    other = "ss_cold" if corner == "tt" else "tt"
    log = project / "runs" / "ip" / "spec" / "ac" / other / "run.log"
    log.write_text(log.read_text() + f"margin_deg = {72.5 if other == 'tt' else 64.0}\n")
    return load(project)


def test_a_voided_run_is_not_measured_and_the_other_corner_comes_from_its_log(project):
    run = void_margin(project, "ss_cold")
    assert tables.unmeasured(run, row(run, "margin")) == ["ss_cold"]
    assert tables.row_cells(run, row(run, "margin"), {})[:2] == ["72.5 deg", "72.5 deg at tt, not measured at ss_cold"]
    lines = [tables.Line("Margin", "ac", row="margin"), tables.Line("UGF", "ac", "ugf_mhz")]
    table = tables.corner_table(run, {one.name: one for one in run.config.rows}, lines)
    assert table[2] == "| Margin | 72.5 | not measured | 60 deg or more | `ac` | extracted |"
    assert table[3] == "| UGF | 0.60 | not measured | none | `ac` | extracted |"


def test_a_voided_run_at_typical_is_not_measured_there(project):
    run = void_margin(project, "tt")
    assert tables.row_cells(run, row(run, "margin"), {})[:2] == ["not measured", "64.0 deg at ss_cold, not measured at tt"]
    lines, notes = tables.results_block(run, run, {})
    assert "`margin` is not measured at every corner: 1 of 2 runs gave no value: at tt, the measure pm found nothing; see run.log." in notes


def test_a_failed_row_with_values_is_not_voided(project):
    items = [dict(item) for item in report()["checks"]["spec"]["items"]]
    items[2].update(status="fail", text="55 deg (at least 60) at ss_cold")
    (project / "runs" / "ip" / "report.json").write_text(json.dumps(report(items)))
    run = load(project)
    assert tables.unmeasured(run, row(run, "margin")) == []
    with pytest.raises(tables.TablesError, match="printed no phase_deg"):
        tables.corner_table(run, {}, [tables.Line("Phase", "ac", "phase_deg")])


# MISSING OR GARBLED INPUT

def test_a_missing_run_fails(project):
    with pytest.raises(tables.TablesError, match="no .*report.json"):
        tables.load_run(project / "elsewhere", tables.load_config("signoff/ip.toml"))


def test_a_missing_values_file_fails(project):
    (project / "runs" / "ip" / "spec" / "values.csv").unlink()
    with pytest.raises(tables.TablesError, match="values.csv"):
        load(project)


@pytest.mark.parametrize("line", ["gain,tt,abc,dB,schematic", "gain,tt,1.0,dB", "gain,ff_hot,1.0,dB,schematic",
                                  "other,tt,1.0,dB,schematic", "gain,tt,nan,dB,schematic"])
def test_a_garbled_values_line_fails(project, line):
    (project / "runs" / "ip" / "spec" / "values.csv").write_text(values_csv() + line + "\n")
    with pytest.raises(tables.TablesError):
        load(project)


def test_a_report_without_its_spec_section_fails(project):
    (project / "runs" / "ip" / "report.json").write_text(json.dumps({"verdict": "OPEN", "inputs": {}, "checks": {}}))
    with pytest.raises(tables.TablesError, match="checks.spec"):
        load(project)


def test_a_row_that_the_report_lacks_fails(project):
    items = [{"name": "gain", "status": "pass", "text": "met"}]
    (project / "runs" / "ip" / "report.json").write_text(json.dumps(report(items)))
    with pytest.raises(tables.TablesError, match="margin"):
        load(project)


def test_a_run_of_other_inputs_fails(project):
    (project / "benches").mkdir()
    (project / "benches" / "ac.sp").write_text("ac\n")
    data = report()
    data["inputs"] = {"benches/ac.sp": "0" * 64}
    (project / "runs" / "ip" / "report.json").write_text(json.dumps(data))
    with pytest.raises(tables.TablesError, match="benches/ac.sp"):
        load(project)


def test_a_figure_missing_from_a_log_fails(project):
    with pytest.raises(tables.TablesError, match="printed no phase_deg"):
        tables.printed(load(project), "ac", "tt", "phase_deg")


def write_noise(project, lines):
    (project / "doc" / "runs").mkdir(parents=True, exist_ok=True)
    (project / "doc" / "runs" / "noise.txt").write_text("\n".join(lines) + "\n")


def noise_lines():
    return [f"{template.format(band)} = 1.5e+02" for template in tables.NOISE_FIGURES for band in ("low", "high")]


def test_the_noise_record_reads(project):
    write_noise(project, ["# written by make noise at tt", *noise_lines()])
    source, figures = tables.read_noise()
    assert source.startswith("written by make noise")
    assert figures["noise_low_uvrms"] == 150


@pytest.mark.parametrize("lines", [
    noise_lines(),
    ["# written by make noise at tt", *noise_lines()[1:]],
    ["# written by make noise at tt", *noise_lines(), "noise_low_uvrms = lots"],
])
def test_a_bad_noise_record_fails(project, lines):
    write_noise(project, lines)
    with pytest.raises(tables.TablesError):
        tables.read_noise()


def test_a_missing_marker_fails(project):
    (project / "README.md").write_text("# ip\n\n<!-- tables.py: results -->\n<!-- end -->\n")
    with pytest.raises(tables.TablesError, match="markers"):
        tables.fill("README.md", {"results": ["x"], "area": ["y"]})
    tables.fill("README.md", {"results": ["written"]})
    assert "<!-- tables.py: results -->\nwritten\n<!-- end -->" in (project / "README.md").read_text()


def test_main_fails_without_runs(project, capsys):
    assert tables.main(["--runs", str(project / "none")]) == 1
    assert "tables.py:" in capsys.readouterr().err
