"""Results tables of README.md and doc/datasheet.md from the sign-off runs: python3 doc/tables.py [--runs build/signoff]"""

import argparse
import csv
import dataclasses
import fnmatch
import hashlib
import json
import math
import pathlib
import posixpath
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
IP_CONFIG = "signoff/rapgmc.toml"
BLOCK_CONFIG = "signoff/rapgmc_bq1r.toml"
NOISE_RECORD = "doc/runs/noise.txt"
STATISTICS = ("sigma/mean", "3sigma", "sigma", "mean")
NOISE_FIGURES = ["fc_{}_mhz", "noise_{}_uvrms", "snr_{}_db", "input_density_{}_nv_rthz", "output_density_{}_nv_rthz"]
NOISE_CUTOFF_TOLERANCE = 0.01
MARKER = re.compile(r"<!-- tables\.py: (\w+) -->\n.*?<!-- end -->", re.S)
PRINTED = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")
POINT = re.compile(r"^(?P<corner>\w+)(?P<changes>(?: \w+=\S+)*)$")
NOT_MEASURED = "not measured"  # a corner whose run signoff voided
SOURCES = {"extracted": "extracted", "schematic": "schematic", "model": "model", "drawn": "drawn layout"}


class TablesError(Exception):
    pass


# CONFIGURATIONS

@dataclasses.dataclass
class Row:
    name: str
    about: str
    figure: str
    origin: str  # specification or design
    unit: str = ""
    low: float | None = None
    high: float | None = None
    stretch: bool = False
    corners: list = dataclasses.field(default_factory=list)
    samples: int = 0
    statistic: str = ""

    @property
    def bench(self):
        return self.figure.split(".")[0]

    @property
    def percent(self):
        """A unitless sigma over mean reads better in per cent."""
        return self.statistic == "sigma/mean" and not self.unit

    def limit(self):
        scale, unit = (100, "%") if self.percent else (1, self.unit)
        low, high = (None if bound is None else f"{bound * scale:g}" for bound in (self.low, self.high))
        unit = f" {unit}" if unit else ""
        if low is not None and high is not None:
            text = f"{low} to {high}{unit}"
        elif high is not None:
            text = f"{high}{unit} or less"
        elif low is not None:
            text = f"{low}{unit} or more"
        else:
            text = "none"
        if self.corners and text != "none":
            text += " at " + ", ".join(self.corners)
        return text + ", stretch" * self.stretch

    def missed(self, value):
        return (self.low is not None and value < self.low) or (self.high is not None and value > self.high)

    def margin(self, value):
        """Distance inside the nearer limit, negative outside; the worst value has the least."""
        margins = [bound - value for bound in [self.high] if bound is not None]
        margins += [value - bound for bound in [self.low] if bound is not None]
        return min(margins) if margins else None


@dataclasses.dataclass
class Config:
    path: str
    name: str
    corners: list
    rows: list


def read_toml(path):
    try:
        with open(ROOT / path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise TablesError(f"no configuration {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise TablesError(f"{path}: {error}") from None


def load_config(path):
    """Rows and corners of a configuration; rows of an included file are the specification's."""
    own = read_toml(path)
    parts = [(own, "design")]
    if "include" in own:
        parts.insert(0, (read_toml(own["include"]), "specification"))
    corners, rows = [], []
    for data, origin in parts:
        corners += [corner["name"] for corner in data.get("corner", [])]
        for entry in data.get("spec", []):
            try:
                rows.append(Row(entry["name"], entry.get("about", entry["name"]), entry["figure"], origin, entry.get("unit", ""),
                                entry.get("min"), entry.get("max"), entry.get("stretch", False), entry.get("corners", []),
                                entry.get("samples", 0), entry.get("statistic", "")))
            except KeyError as error:
                raise TablesError(f"{path}: a [[spec]] row has no {error.args[0]}") from None
    if not corners or not rows:
        raise TablesError(f"{path}: no corners or no rows")
    return Config(path, pathlib.Path(path).stem, corners, rows)


def read_pending(path="signoff/pending"):
    pending = {}
    try:
        lines = (ROOT / path).read_text().splitlines()
    except OSError as error:
        raise TablesError(f"no {path}: {error.strerror}") from None
    for line in lines:
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split(None, 1)
        if len(words) < 2:
            raise TablesError(f"{path}: '{line}' has a key and no reason")
        pending[words[0]] = words[1].strip()
    return pending


def pending_reason(pending, config, row):
    for key, reason in pending.items():
        if fnmatch.fnmatchcase(f"{config}:spec:{row}", key):
            return reason
    return None


# RUNS

@dataclasses.dataclass
class Value:
    where: str
    corner: str
    value: float
    netlist: str
    statistic: str = ""
    samples: int = 0


@dataclasses.dataclass
class Run:
    config: Config
    folder: pathlib.Path
    report: dict
    digest: str
    values: dict  # row name: [Value]
    status: dict  # row name: (status, text)
    changed: list  # inputs that differ from this tree

    def stamp(self):
        changed = f", {len(self.changed)} of its inputs since changed" if self.changed else ""
        return f"`signoff run {self.config.path}` (verdict {self.report['verdict']}, report.json sha256 {self.digest[:12]}{changed})"


def section(data, keys, where):
    for key in keys:
        if not isinstance(data, dict) or key not in data:
            raise TablesError(f"{where}: no section {'.'.join(keys)}")
        data = data[key]
    return data


def parse_where(text, corners):
    """Corner, statistic and sample count of a values.csv 'where'."""
    if text.startswith("the bounding box of "):
        return "drawn", "", 0
    point, statistic, samples = text, "", 0
    match = re.fullmatch(rf"(.+), ({'|'.join(map(re.escape, STATISTICS))}) of (\d+) samples", text)
    if match:
        point, statistic, samples = match.group(1), match.group(2), int(match.group(3))
    match = POINT.fullmatch(point)
    if not match or match.group("corner") not in corners:
        raise TablesError(f"'{text}' names no corner of the configuration")
    return match.group("corner"), statistic, samples


def read_values(path, config):
    names = {row.name for row in config.rows}
    values = {}
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise TablesError(f"no {path}: {error.strerror}") from None
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise TablesError(f"{path}: not the header row,where,value,unit,netlist")
    for line_number, line in enumerate(lines[1:], 2):
        try:
            name, where, text, unit, netlist = line
            value = float(text)
        except ValueError:
            raise TablesError(f"{path}:{line_number}: cannot read '{','.join(line)}'") from None
        if not math.isfinite(value):
            raise TablesError(f"{path}:{line_number}: {name} is not finite")
        if name not in names:
            raise TablesError(f"{path}:{line_number}: {name} is no row of {config.path}; was the run made from another configuration?")
        try:
            corner, statistic, samples = parse_where(where, config.corners)
        except TablesError as error:
            raise TablesError(f"{path}:{line_number}: {error}") from None
        values.setdefault(name, []).append(Value(where, corner, value, netlist, statistic, samples))
    return values


def read_status(report, config, path):
    """Status and text of each row, from the items of the spec check and the notes on stretch rows."""
    spec = section(report, ["checks", "spec"], path)
    items, notes = section(spec, ["items"], path), section(spec, ["notes"], path)
    status = {}
    for item in items:
        try:
            status[item["name"]] = (item["status"], item["text"])
        except (KeyError, TypeError):
            raise TablesError(f"{path}: an item of checks.spec lacks a name, status or text") from None
    for note in notes:
        match = re.fullmatch(r"stretch row (\w+), ([^:]+): (.*)", note)
        if match:
            status[match.group(1)] = (match.group(2), match.group(3))
    lacking = [row.name for row in config.rows if row.name not in status]
    if lacking:
        raise TablesError(f"{path}: no item for the rows {', '.join(lacking)}; was the run made from another configuration?")
    return status


def check_inputs(report, path):
    """The run's own inputs outside build/ must be the files of this tree, or else its figures are of another design."""
    changed = []
    for name, digest in section(report, ["inputs"], path).items():
        relative = pathlib.PurePosixPath(posixpath.normpath(name))
        if relative.parts[0] == "build":
            continue
        try:
            here = hashlib.sha256((ROOT / relative).read_bytes()).hexdigest()
        except OSError:
            here = None
        if here != digest:
            changed.append(str(relative))
    return changed


def load_run(runs, config, allow_changed=False):
    folder = pathlib.Path(runs) / config.name
    path = folder / "report.json"
    try:
        raw = path.read_bytes()
        report = json.loads(raw)
    except OSError as error:
        raise TablesError(f"no {path}: {error.strerror}; run signoff run {config.path} first") from None
    except json.JSONDecodeError as error:
        raise TablesError(f"{path}: not JSON ({error})") from None
    section(report, ["verdict"], path)
    changed = check_inputs(report, path)
    if changed and not allow_changed:
        raise TablesError(f"{path}: the run is older than these files: {', '.join(changed)}")
    values = read_values(folder / "spec" / "values.csv", config)
    return Run(config, folder, report, hashlib.sha256(raw).hexdigest(), values, read_status(report, config, path), changed)


def unmeasured(run, row):
    """Corners at which signoff reports that the run of a row's bench gave no value."""
    status, text = run.status[row.name]
    match = re.search(r"runs? gave no value: (.*)", text)
    if status != "fail" or not match:
        return []
    return [corner for corner in run.config.corners if re.search(rf"\bat {re.escape(corner)}\b", match.group(1))]


def voided(run, bench, corner):
    return any(corner in unmeasured(run, row) for row in run.config.rows if row.bench == bench)


def row_values(run, row):
    """A row's values; signoff writes none for a row that a voided run left open, so those come from the logs."""
    values = run.values.get(row.name, [])
    missing = unmeasured(run, row)
    if values or not missing:
        return values
    bench, figure = row.figure.split(".", 1)
    found = []
    for corner in run.config.corners:
        if corner not in missing:
            found += [Value(corner, corner, value, "") for value in printed(run, bench, corner, figure) or []]
    return found


def bench_source(run, bench):
    """extracted where a bench's cells hold a drawn block's extracted netlist, schematic where they do not."""
    if bench == "model":
        return "model"
    extracted = {path.name.removesuffix(".spice") for path in (run.folder / "netlists").glob("*.spice")
                 if not path.name.endswith(".schematic.spice")}
    decks = sorted((run.folder / "spec" / bench).glob("*/cells.spice"))
    if not decks:
        raise TablesError(f"{run.folder}/spec/{bench}: no run folder with its cells")
    text = decks[0].read_text(errors="replace")
    return "extracted" if any(re.search(rf"^\.subckt {re.escape(cell)}\s", text, re.M) for cell in extracted) else "schematic"


def printed(run, bench, corner, name):
    """Every value that a bench printed under a name at a corner, from its ngspice log and then its script's."""
    folder = run.folder / "spec" / bench / corner
    if not folder.is_dir():
        return None
    logs = [folder / log for log in ("run.log", "post.log", "command.log") if (folder / log).exists()]
    if not logs:
        raise TablesError(f"{folder}: no run.log or command.log")
    found = []
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            match = PRINTED.match(line)
            if match and match.group(1) == name:
                try:
                    value = float(match.group(2))
                except ValueError:
                    raise TablesError(f"{log}: cannot read '{line}'") from None
                if not math.isfinite(value):
                    raise TablesError(f"{log}: {name} is not finite")
                found.append(value)
    if not found:
        raise TablesError(f"{folder}: {bench} printed no {name}")
    return found


def read_noise(path=NOISE_RECORD):
    try:
        lines = (ROOT / path).read_text().splitlines()
    except OSError as error:
        raise TablesError(f"no {path}: {error.strerror}; run make noise first") from None
    if not lines or not lines[0].startswith("# written by make noise"):
        raise TablesError(f"{path}: the first line does not say that make noise wrote it")
    figures = {}
    for line_number, line in enumerate(lines[1:], 2):
        match = PRINTED.match(line)
        try:
            figures[match.group(1)] = float(match.group(2))
        except (AttributeError, ValueError):
            raise TablesError(f"{path}:{line_number}: cannot read '{line}'") from None
    for template in NOISE_FIGURES:
        for band in ("low", "high"):
            if template.format(band) not in figures:
                raise TablesError(f"{path}: no {template.format(band)}")
    return lines[0].lstrip("# "), figures


# NUMBERS

def number(value):
    """Three significant figures, two below one, in plain notation."""
    size = abs(value)
    if size == 0:
        return "0"
    if size >= 1000:
        return f"{value:,.0f}"
    if size >= 100:
        return f"{value:.0f}"
    if size >= 10:
        return f"{value:.1f}"
    if size >= 1:
        return f"{value:.2f}"
    return f"{value:.{1 - math.floor(math.log10(size))}f}"


def quantity(row, value):
    scale, unit = (100, "%") if row.percent else (1, row.unit)
    return f"{number(value * scale)} {unit}".strip()


def series(row, values):
    """Several values at one place share their unit: 2.36, 3.46 us."""
    if len(values) == 1:
        return quantity(row, values[0].value)
    scale, unit = (100, "%") if row.percent else (1, row.unit)
    return f"{', '.join(number(value.value * scale) for value in values)} {unit}".strip()


def worst(row, values):
    """The value with the least margin to the row's limits; a row without limits has none."""
    if all(row.margin(value.value) is None for value in values):
        return None
    return min(values, key=lambda value: row.margin(value.value))


# README RESULTS

def row_cells(run, row, pending):
    values = row_values(run, row)
    if not values:
        reason = pending_reason(pending, run.config.name, row.name) or run.status[row.name][1]
        return ["not measured", reason, f"`{row.bench}`", SOURCES["model"] if row.bench == "model" else "none"]
    typical = [value for value in values if value.corner == "tt"]
    if values[0].corner == "drawn":
        return [series(row, values), "no corner", f"`{row.bench}`", SOURCES["drawn"]]
    missing = unmeasured(run, row)
    first = series(row, typical) if typical else "not measured" if "tt" in missing else "not run at tt"
    if typical and values[0].statistic:
        first += f" ({values[0].statistic} of {values[0].samples} samples)"
    places = {value.where for value in values}
    chosen = worst(row, values)
    if chosen is None:
        last = "no limit"
    elif (places == {"tt"} and not missing) or values[0].statistic:
        last = "tt only"
    else:
        last = f"{quantity(row, chosen.value)} at {chosen.where}"
    if any(row.missed(value.value) for value in values):
        last += " (missed)"
    if missing:
        last += f", not measured at {', '.join(missing)}"
    return [first, last, f"`{row.bench}`", SOURCES[bench_source(run, row.bench)]]


def results_block(ip, block, pending):
    lines = ["| Row | Limit | tt | Worst corner | Bench | Source |", "|---|---|---|---|---|---|"]
    ordered = [(ip, row) for row in ip.config.rows if row.origin == "specification"]
    ordered += [None]
    ordered += [(ip, row) for row in ip.config.rows if row.origin == "design"]
    ordered += [block.config.path]
    ordered += [(block, row) for row in block.config.rows]
    for entry in ordered:
        if entry is None:
            lines.append("| **The design's own limits** | | | | | |")
            continue
        if isinstance(entry, str):
            lines.append(f"| **The drawn block alone, `{entry}`** | | | | | |")
            continue
        run, row = entry
        lines.append("| " + " | ".join([f"{row.about} (`{row.name}`)", row.limit(), *row_cells(run, row, pending)]) + " |")
    notes = []
    for run in (ip, block):
        for row in run.config.rows:
            status, text = run.status[row.name]
            values = row_values(run, row)
            if values and (status == "fail" or status.startswith("missed")):
                verb = "is missed" if any(row.missed(value.value) for value in values) else "is not measured at every corner"
                notes.append(f"`{row.name}` {verb}: {pending_reason(pending, run.config.name, row.name) or text}.")
    return lines, notes


# DATASHEET TABLES

@dataclasses.dataclass
class Line:
    label: str
    bench: str
    figure: str = ""  # a printed figure, or else the row's values
    row: str = ""  # the row that sets the limit, or that holds the values
    index: int = 0  # which of several values printed at one corner
    scale: float = 1


def line_values(run, line):
    """Value at each corner of the configuration, None where the bench did not run there."""
    found = {}
    row_series = [] if line.figure else row_values(run, next(row for row in run.config.rows if row.name == line.row))
    for corner in run.config.corners:
        if voided(run, line.bench, corner):
            found[corner] = NOT_MEASURED
            continue
        if line.figure:
            values = printed(run, line.bench, corner, line.figure)
        else:
            values = [value.value for value in row_series if value.corner == corner and value.where == corner] or None
        if values is not None and line.index >= len(values):
            raise TablesError(f"{run.folder}/spec/{line.bench}/{corner}: {line.figure or line.row} has no value number {line.index + 1}")
        found[corner] = None if values is None else values[line.index]
    return found


def corner_table(run, rows, lines, limits=True):
    table = [(line, line_values(run, line)) for line in lines]
    corners = [corner for corner in run.config.corners if any(values[corner] is not None for _, values in table)]
    head = ["Figure", *corners] + ["Limit"] * limits + ["Bench", "Source"]
    text = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for line, values in table:
        row = rows.get(line.row)
        cells = []
        for corner in corners:
            value = values[corner]
            if value is None:
                cells.append("not run")
                continue
            if value is NOT_MEASURED:
                cells.append(NOT_MEASURED)
                continue
            cell = number(value * line.scale * (100 if row and row.percent else 1))
            applies = row and (not row.corners or corner in row.corners)
            if applies and row.missed(value):
                cell += " (missed)"
            cells.append(cell)
        if limits:
            cells.append(row.limit() if row else "none")
        cells += [f"`{line.bench}`", SOURCES[bench_source(run, line.bench)]]
        text.append("| " + " | ".join([line.label, *cells]) + " |")
    return text


def statistic_table(run, rows, names):
    text = ["| Figure | Result | Limit | Bench | Source |", "|---|---|---|---|---|"]
    for name in names:
        row = rows[name]
        values = run.values.get(name)
        if not values:
            raise TablesError(f"{run.folder}: no value of {name}")
        value = values[0]
        result = f"{quantity(row, value.value)} ({value.statistic} of {value.samples} samples at {value.corner})"
        if row.missed(value.value):
            result += " (missed)"
        text.append(f"| {row.about} | {result} | {row.limit()} | `{row.bench}` | {SOURCES[bench_source(run, row.bench)]} |")
    return text


RANGES = [
    Line("Cutoff, 10 MHz range (MHz)", "multitone_low", row="fc_low"),
    Line("Cutoff, 20 MHz range (MHz)", "multitone_high", row="fc_high"),
    Line("Passband gain at 0.5 MHz, 10 MHz range (dB)", "multitone_low", "passband_gain_db"),
    Line("Passband gain at 0.5 MHz, 20 MHz range (dB)", "multitone_high", "passband_gain_db"),
    Line("THD, 300 mVpp differential at 1 MHz, 10 MHz range (dBc)", "thd", row="thd"),
    Line("Core cutoff, 10 MHz range (MHz)", "core_ac", "fc_low_mhz"),
    Line("Core cutoff, 20 MHz range (MHz)", "core_ac", row="core_fc_high"),
    Line("Group-delay variation up to the cutoff, 10 MHz range (%)", "core_ac", row="core_delay_low"),
    Line("Group-delay variation up to the cutoff, 20 MHz range (%)", "core_ac", row="core_delay_high"),
    Line("Gain at twice the cutoff, 10 MHz range (dB)", "core_ac", row="core_stopband_low"),
    Line("Gain at twice the cutoff, 20 MHz range (dB)", "core_ac", row="core_stopband_high"),
    Line("Gain at three times the cutoff, 10 MHz range (dB)", "core_ac", "stop_3fc_low_db"),
    Line("Gain at three times the cutoff, 20 MHz range (dB)", "core_ac", "stop_3fc_high_db"),
    Line("Largest gain from vdd to the output common mode, 10 MHz range (dB)", "core_ac", row="supply_common_mode"),
    Line("Largest gain from vdd to the output common mode, 20 MHz range (dB)", "core_ac", row="supply_common_mode_high"),
]

LOOP = [
    Line("Switched-capacitor resistance Rs (ohm)", "scr_cal", "rs_ohm"),
    Line("Largest transmission-gate resistance (ohm)", "scr_cal", row="scr_switch"),
    Line("vtune at the replica's lock (V)", "tuning_range", "vtune_lock"),
    Line("Lock above the replica's turn-on (V)", "tuning_range", row="tuning_floor"),
    Line("Replica Gm at vtune = VDD - 0.2 V over its target", "tuning_range", row="tuning_ceiling"),
    Line("Loop phase margin, broken at the replica's triode gates (deg)", "loop_ac", row="loop_margin"),
    Line("Loop unity-gain frequency (MHz)", "loop_ac", "ugf_mhz"),
]

STARTUP = [
    Line("vtune within 5 mV of final, from enable (us)", "startup", row="startup_settle", index=0),
    Line("vtune within 5 mV of final, from the start of a supply ramp (us)", "startup", row="startup_settle", index=1),
    Line("Time with the replica under 10 % of its Gm, from enable (us)", "startup", "below_turnon_us", index=0),
    Line("Time with the replica under 10 % of its Gm, from the start of a supply ramp (us)", "startup", "below_turnon_us", index=1),
    Line("Replica loop error at the end of start-up, from enable (%)", "startup", row="startup_lock", index=0),
    Line("Replica loop error at the end of start-up, after a supply ramp (%)", "startup", row="startup_lock", index=1),
    Line("vtune overshoot after a clock step from 50 MHz to 52.6 MHz (%)", "startup", row="loop_step"),
    Line("Largest distance of a core node's common mode from vcm (mV)", "startup", row="node_common_mode"),
    Line("CMFB overshoot for a 20 mV step of vcm, C2 node of bq1 (%)", "cmfb", row="cmfb_step", index=0),
    Line("CMFB overshoot for a 20 mV step of vcm, C1 node of bq1 (%)", "cmfb", row="cmfb_step", index=1),
    Line("CMFB overshoot for a 20 mV step of vcm, replica (%)", "cmfb", row="cmfb_step", index=2),
]

SUPPLY = [
    Line("Supply current, loop running, quiet input (mA)", "startup", "idd_ma", row="supply_current"),
]

DISABLED = [
    Line("Supply current, clock running, less the testbench's reference (uA)", "disabled", row="disabled_current"),
    Line("`vcm` (V)", "disabled", "disabled_vcm"),
    Line("`outp` (V)", "disabled", "disabled_outp"),
    Line("`outn` (V)", "disabled", "disabled_outn"),
    Line("vtune (uV)", "disabled", "disabled_vtune", scale=1e6),
]

MATCHING = ["fc_low_sigma", "fc_high_sigma", "offset_sigma", "gm_offset_sigma", "dda_offset_sigma"]

BIQUAD = [
    Line("f0, 10 MHz range (MHz)", "bq1r_ac", row="bq1r_f0_low"),
    Line("Q, 10 MHz range", "bq1r_ac", row="bq1r_q_low"),
    Line("f0, 20 MHz range (MHz)", "bq1r_ac", row="bq1r_f0_high"),
    Line("Q, 20 MHz range", "bq1r_ac", row="bq1r_q_high"),
]


def area_table(block):
    lvs = section(block.report, ["checks", "lvs"], block.folder / "report.json")
    drc = section(block.report, ["checks", "drc"], block.folder / "report.json")
    figures = section(lvs, ["figures"], block.folder / "report.json")
    checks = {check: {item["name"]: item["status"] for item in section(data, ["items"], block.folder / "report.json")}
              for check, data in (("drc", drc), ("lvs", lvs))}
    text = ["| Cell | Area (um2) | DRC | LVS |", "|---|---|---|---|"]
    cells = sorted(key.removesuffix(".area_um2") for key in figures if key.endswith(".area_um2"))
    if not cells:
        raise TablesError(f"{block.folder}/report.json: checks.lvs gives no area")
    for cell in cells:
        area = figures[f"{cell}.area_um2"]["value"]
        status = [checks[check].get(cell) for check in ("drc", "lvs")]
        if None in status:
            raise TablesError(f"{block.folder}/report.json: no DRC or LVS item for {cell}")
        text.append(f"| `{cell}` | {number(area)} | {status[0]} | {status[1]} |")
    return text


def model_block(ip, rows, pending):
    model_rows = [row for row in ip.config.rows if row.bench == "model"]
    folder = ip.folder / "spec" / "model"
    text = []
    if folder.is_dir():
        names = []
        for corner in ip.config.corners:
            for log in ("run.log", "post.log", "command.log"):
                path = folder / corner / log
                if path.exists():
                    names += [match.group(1) for match in map(PRINTED.match, path.read_text(errors="replace").splitlines())
                              if match and match.group(1) not in names]
        if not names:
            raise TablesError(f"{folder}: the model bench printed no figure")
        lines = [Line(f"`{name}`", "model", name) for name in names]
        text += corner_table(ip, rows, lines, limits=False) + [""]
        if any(name.endswith("_reference_mhz") for name in names):
            text += ["The `_reference_mhz` figures are the transistors' own (the core at the vtune to which the "
                     "transistor loop settles, extracted first biquad), which the model bench runs beside the model.", ""]
    text += ["| Row | Limit | tt | Worst corner | Bench | Source |", "|---|---|---|---|---|---|"]
    for row in model_rows:
        text.append("| " + " | ".join([f"{row.about} (`{row.name}`)", row.limit(), *row_cells(ip, row, pending)]) + " |")
    return text


def noise_block(ip):
    source, figures = read_noise()
    for band in ("low", "high"):
        signoff_values = printed(ip, "core_ac", "tt", f"fc_{band}_mhz")
        if signoff_values is None:
            raise TablesError("core_ac did not run at tt, so the noise record's cutoff cannot be compared")
        if abs(figures[f"fc_{band}_mhz"] / signoff_values[0] - 1) > NOISE_CUTOFF_TOLERANCE:
            raise TablesError(f"{NOISE_RECORD}: cutoff {figures[f'fc_{band}_mhz']:.4g} MHz against {signoff_values[0]:.4g} MHz of core_ac at tt; "
                              "the noise run simulated other netlists or other settings")
    labels = [("fc_{}_mhz", "Cutoff of the noise run (MHz)"),
              ("noise_{}_uvrms", "Output noise, 1 kHz to twice the cutoff (uVrms)"),
              ("snr_{}_db", "Full scale (300 mVpp differential) over that noise (dB)"),
              ("input_density_{}_nv_rthz", "Input-referred noise density at 1 MHz (nV/rtHz)"),
              ("output_density_{}_nv_rthz", "Output noise density at 1 MHz (nV/rtHz)")]
    text = ["| Figure | 10 MHz range | 20 MHz range |", "|---|---|---|"]
    for template, label in labels:
        text.append(f"| {label} | {number(figures[template.format('low')])} | {number(figures[template.format('high')])} |")
    return source, text


# WRITING

def fill(path, blocks):
    """Each block between its markers; every marker in the file must have a block."""
    target = ROOT / path
    try:
        text = target.read_text()
    except OSError as error:
        raise TablesError(f"no {path}: {error.strerror}") from None
    named = MARKER.findall(text)
    if sorted(named) != sorted(blocks):
        raise TablesError(f"{path}: markers {sorted(named)} against blocks {sorted(blocks)}")

    def replace(match):
        return f"<!-- tables.py: {match.group(1)} -->\n" + "\n".join(blocks[match.group(1)]) + "\n<!-- end -->"

    target.write_text(MARKER.sub(replace, text))


def build(runs, allow_changed=False):
    ip = load_run(runs, load_config(IP_CONFIG), allow_changed)
    block = load_run(runs, load_config(BLOCK_CONFIG), allow_changed)
    pending = read_pending()
    rows = {row.name: row for row in ip.config.rows}
    block_rows = {row.name: row for row in block.config.rows}
    both = f"Written by `make tables` from {ip.stamp()} and {block.stamp()}."
    one = f"Written by `make tables` from {ip.stamp()}."

    results, notes = results_block(ip, block, pending)
    readme = {"results": [both, "", *results, "", *notes]}

    noise_source, noise = noise_block(ip)
    area = area_table(block)
    drawn = rows["drawn_area"]
    datasheet = {
        "ranges": [one, "", *corner_table(ip, rows, RANGES)],
        "noise": [f"Written by `make tables` from {NOISE_RECORD}, which was {noise_source}. "
                  "It is an estimate from .noise at tt on the extracted rapgmc_bq1r.", "", *noise],
        "loop": [one, "", *corner_table(ip, rows, LOOP)],
        "startup": [one, "", *corner_table(ip, rows, STARTUP)],
        "supply": [one, "", *corner_table(ip, rows, SUPPLY)],
        "disabled": [one, "", *corner_table(ip, rows, DISABLED)],
        "matching": [one, "", *statistic_table(ip, rows, MATCHING)],
        "area": [f"Written by `make tables` from {block.stamp()}, and the stretch row `{drawn.name}` of {ip.stamp()}.", "",
                 *area, "", f"The stretch row `{drawn.name}` of the IP reads {row_cells(ip, drawn, pending)[0]}.", "",
                 *corner_table(block, block_rows, BIQUAD)],
        "model": [one, "", *model_block(ip, rows, pending)],
    }
    return readme, datasheet


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/signoff", help="the folder that holds the runs of both configurations")
    parser.add_argument("--allow-changed", action="store_true", help="write tables from a run older than the tree's benches and netlists")
    args = parser.parse_args(argv)
    try:
        readme, datasheet = build(args.runs, args.allow_changed)
        fill("README.md", readme)
        fill("doc/datasheet.md", datasheet)
    except TablesError as error:
        print(f"tables.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
