#!/usr/bin/env python3
"""Characterises the blocks for the real-number model at one corner, runs the model's testbench in
Icarus Verilog and Verilator, and holds the model's cutoff to the transistor loop's own lock."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
MODEL = ROOT / "model"

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15}

# filter nodes: subcircuit, node pair and the bottom plates of its switched bank
NODES = [
    ("rapgmc_bq1r", "n1p", "n1n", "b1p", "b1n"),
    ("rapgmc_bq1r", "outp", "outn", "b2p", "b2n"),
    ("rapgmc_bq2", "n3p", "n3n", "b3p", "b3n"),
    ("rapgmc_bq2", "outp", "outn", "b4p", "b4n"),
    ("rapgmc_lp1", "outp", "outn", "b5p", "b5n"),
]
GROUNDS = {"0", "vss", "vdd"}


class ModelError(Exception):
    pass


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise ModelError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


# NETLISTS

def read_subcircuits(paths):
    """Subcircuit bodies by name, continuation lines joined; the first definition wins, as in ngspice."""
    found = {}
    for path in paths:
        lines = []
        for raw in Path(path).read_text().splitlines():
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:]
            else:
                lines.append(raw)
        name, body = None, []
        for line in lines:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            head = words[0].lower()
            if head == ".subckt":
                name, body = words[1], []
            elif head == ".ends":
                if name is not None and name not in found:
                    found[name] = body
                name = None
            elif name is not None:
                body.append(words)
    return found


def device_parameters(words):
    return {key.lower(): value for key, value in (w.split("=", 1) for w in words if "=" in w)}


def passives(body):
    """MIM units by (w, l) with their two nets, plain capacitors, and the MOS devices by drain net."""
    mims, capacitors, switches = [], [], {}
    for words in body:
        head = words[0].lower()
        if head.startswith("x") and any("cap_mim" in w for w in words):
            model = [w for w in words if "cap_mim" in w][0]
            nets = words[1:words.index(model)]
            par = device_parameters(words)
            if nets[0] != nets[1]:
                count = spice_number(par.get("mf", "1")) * spice_number(par.get("m", "1"))
                mims.append((nets[0], nets[1], (spice_number(par["w"]), spice_number(par["l"])), count))
        elif head.startswith("c"):
            capacitors.append((words[1], words[2], spice_number(words[3])))
        elif head.startswith("x") and any("fet" in w for w in words):
            for net in (words[1], words[3]):
                switches.setdefault(net, []).append(words)
    return mims, capacitors, switches


def node_network(subcircuits, subcircuit, p, n, bank_p, bank_n):
    """The pieces of one node pair: MIM units and plain capacitors among p, n and the bank plates, with
    every other net taken as an AC ground, and the switch devices on the bank plates."""
    if subcircuit not in subcircuits:
        raise ModelError(f"no subcircuit {subcircuit} in the netlists")
    mims, capacitors, switches = passives(subcircuits[subcircuit])
    own = {p: 0, n: 1, bank_p: 2, bank_n: 3}
    pieces = []
    for a, b, size, count in mims:
        if a in own or b in own:
            pieces.append((own.get(a, -1), own.get(b, -1), ("mim", size), count))
    for a, b, value in capacitors:
        if a in own or b in own:
            pieces.append((own.get(a, -1), own.get(b, -1), ("value", value), 1))
    banks = [[(bank_p, words) for words in switches.get(bank_p, [])],
             [(bank_n, words) for words in switches.get(bank_n, [])]]
    if not any(piece[2][0] == "mim" and {piece[0], piece[1]} == {0, -1} for piece in pieces):
        raise ModelError(f"{subcircuit}: no grounded MIM unit on {p}")
    if not any(piece[2][0] == "mim" and {piece[0], piece[1]} == {0, 2} for piece in pieces):
        raise ModelError(f"{subcircuit}: no switched MIM unit between {p} and {bank_p}")
    if not banks[0] or not banks[1]:
        raise ModelError(f"{subcircuit}: no switch on {bank_p} or {bank_n}")
    return pieces, banks


def side_capacitance(pieces, values, switch_off, high):
    """Capacitance of one side of the pair for a differential drive: p at +1/2, n at -1/2, the bank
    plates grounded through their switches (10 MHz range) or floating on the switches' off
    capacitance (20 MHz range)."""
    matrix = np.zeros((4, 4))
    for a, b, (kind, key), count in pieces:
        value = count * (values[key] if kind == "mim" else key)
        for i, j in ((a, b), (b, a)):
            if i >= 0:
                matrix[i, i] += value
                if j >= 0:
                    matrix[i, j] -= value
    drive = np.array([0.5, -0.5])
    if not high:
        return float(matrix[0, :2] @ drive) / 0.5
    matrix[2, 2] += switch_off[0]
    matrix[3, 3] += switch_off[1]
    plates = np.linalg.solve(matrix[2:, 2:], -matrix[2:, :2] @ drive)
    return float(matrix[0, :2] @ drive + matrix[0, 2:] @ plates) / 0.5


# DECKS

def compose(deck, run, header, netlist, parameters=None):
    """A run deck: its title, the corner's header, the netlist given to the bench (first, so that its
    definitions win), then the deck's body with its includes made absolute and the given parameters
    set after the deck's own, which they replace."""
    lines = Path(deck).read_text().splitlines()
    out = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        words = line.split()
        if words and words[0].lower() == ".lib":
            continue
        if words and words[0].lower() == ".param" and re.search(r"\bvdd\s*=", line, re.I):
            raise ModelError(f"{deck} sets vdd itself, which the corner's header sets")
        if words and words[0].lower() == ".include":
            target = (Path(deck).parent / words[1].strip("'\"")).resolve()
            line = f".include {target}"
        if words and words[0].lower() == ".end":
            break
        out.append(line)
    out += [f".param {key}={value:.9g}" for key, value in (parameters or {}).items()]
    out.append(".end")
    path = run / (Path(deck).stem + ".sp")
    path.write_text("\n".join(out) + "\n")
    return path


def ngspice(deck, run, minutes):
    log = deck.with_suffix(".log")
    with open(log, "w") as handle, open(deck.with_suffix(".err"), "w") as errors:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=run, stdout=handle, stderr=errors,
                                timeout=60 * minutes)
    text = log.read_text()
    warnings = deck.with_suffix(".err").read_text()
    if result.returncode != 0:
        raise ModelError(f"ngspice failed on {deck.name} (exit {result.returncode}), see {log}")
    for marker in ("Error:", "error:", "simulation(s) aborted", "Timestep too small"):
        if marker in text or marker in warnings:
            raise ModelError(f"ngspice reported '{marker}' on {deck.name}, see {log}")
    return text


def printed(text, name):
    values = re.findall(rf"^{name}\s*=\s*(\S+)", text, re.M)
    if not values:
        raise ModelError(f"no line '{name} = number' in the run")
    return float(values[-1])


def cell_table(text):
    dc = [line.split()[1:] for line in text.splitlines() if line.startswith("dc ")]
    ac = [line.split()[1:] for line in text.splitlines() if line.startswith("ac ")]
    if len(dc) < 10 or len(dc) != len(ac):
        raise ModelError(f"cell sweep has {len(dc)} operating points and {len(ac)} AC points")
    rows = []
    for d, a in zip(dc, ac):
        if d[0] != a[0] or len(d) != 5 or len(a) != 7:
            raise ModelError(f"cell sweep lines disagree at vtune {d[0]}")
        vt, replica, offset_current, v12, vcm = map(float, d)
        _, gm, go, cin, cout, cff, crev = map(float, a)
        rows.append(dict(vt=vt, gm=gm, go=go, cin=cin, cout=cout, cff=cff, crev=crev, replica=replica,
                         offset_current=offset_current, v12=v12, vcm=vcm))
    return rows


def lock_estimate(rows, rs, v12):
    """vtune where the replica's chord meets 1/rs, between table points."""
    for low, high in zip(rows, rows[1:]):
        if low["replica"] * rs < 1 <= high["replica"] * rs:
            share = (1 / rs - low["replica"]) / (high["replica"] - low["replica"])
            return low["vt"] + share * (high["vt"] - low["vt"])
    raise ModelError("the replica's Gm never reaches 1/Rs over the sweep")


def passive_deck(run, header, netlist, mim_sizes, switches, resistors, vcm):
    """One AC run of each MIM size, each bank switch when off and each resistor, plus the slicer's
    input, at the corner."""
    lines = ["model_passives: MIM units, open bank switches, resistors and the slicer input at the corner",
             f".include {header}", f".include {netlist}", f".include {BENCHES / 'slicer.sp'}",
             "vsup vdd 0 {vdd}", "vdrive drive 0 dc 0 ac 1", f"vcm cm 0 {vcm:.6g}"]
    probes = []
    for index, (w, l) in enumerate(mim_sizes):
        lines.append(f"vmim{index} drive mim{index} 0")
        lines.append(f"xmim{index} mim{index} 0 sky130_fd_pr__cap_mim_m3_1 W={w:g} L={l:g}")
        probes.append((f"mim{index}", f"vmim{index}"))
    for index, (bank, words) in enumerate(switches):
        nets = [f"sw{index}" if net == bank else "0" for net in words[1:5]]
        lines.append(f"vsw{index} drive sw{index} 0")
        lines.append(" ".join([f"xsw{index}"] + nets + words[5:]))
        probes.append((f"switch{index}", f"vsw{index}"))
    for index, (w, l) in enumerate(resistors):
        lines.append(f"vres{index} drive res{index} 0")
        lines.append(f"xres{index} res{index} 0 0 sky130_fd_pr__res_high_po W={w:g} L={l:g}")
        probes.append((f"resistor{index}", f"vres{index}"))
    # slicer.sp places the load on outp and outn, which are held on the filter's output common mode and
    # driven differentially
    lines += ["vsp outp cm dc 0 ac 0.5", "vsn cm outn dc 0 ac 0.5", ".control", "set num_threads=1",
              "ac lin 1 1meg 1meg"]
    for name, probe in probes:
        if name.startswith("resistor"):
            lines.append(f"let {name} = 1 / real(i({probe}))")
        else:
            lines.append(f"let {name} = imag(i({probe})) / (2 * pi * 1e6)")
        lines.append(f"echo \"{name} = $&{name}\"")
    lines.append("let slicer = -imag(i(vsp)) / (2 * pi * 1e6) / 0.5")
    lines.append("echo \"slicer = $&slicer\"")
    lines += [".endc", ".end"]
    path = run / "model_passives.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


# MODEL

PARAMETER_ORDER = (["node_low_%d" % k for k in range(1, 6)] + ["node_high_%d" % k for k in range(1, 6)] +
                   ["v12", "rs", "shunt", "amp_gm", "amp_up", "amp_down", "amp_offset", "hold", "zero",
                    "vtune_top", "line_r", "line_c", "replica_offset"] +
                   ["cell_offset_%d" % k for k in range(1, 11)])


def write_parameters(path, parameters, rows, comment):
    lines = []
    for name in PARAMETER_ORDER:
        value = parameters[name]
        if not math.isfinite(value):
            raise ModelError(f"parameter {name} is not a number")
        lines.append(f"{name} {value:.9e}")
    lines.append(f"points {len(rows)}")
    for row in rows:
        lines.append(" ".join(f"{row[key]:.9e}" for key in
                              ("vt", "gm", "go", "cin", "cout", "cff", "crev", "replica")))
    path.write_text("\n".join(lines) + "\n")
    (path.parent / (path.name + ".about")).write_text(comment + "\n")


def run_testbench(run, simulator, minutes):
    """The testbench in one simulator, in a folder of its own; it must end with no failed check."""
    sources = [str(MODEL / "rapgmc_tb.sv"), str(MODEL / "rapgmc.sv")]
    start = time.time()
    folder = run / simulator
    folder.mkdir(exist_ok=True)
    for name in ("parameters.txt", "parameters_offset.txt"):
        shutil.copy(run / name, folder / name)
    if simulator == "icarus":
        steps = [["iverilog", "-g2012", "-o", "rapgmc_tb.vvp"] + sources, ["vvp", "-n", "rapgmc_tb.vvp"]]
    else:
        steps = [["verilator", "--binary", "--timing", "-Wno-fatal", "--top-module", "rapgmc_tb",
                  "-Mdir", "build", "-o", "rapgmc_tb"] + sources, ["./build/rapgmc_tb"]]
    text = ""
    for command in steps:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=60 * minutes)
        text += result.stdout + result.stderr
        if result.returncode != 0:
            (folder / "run.log").write_text(text)
            raise ModelError(f"{simulator}: '{command[0]}' failed (exit {result.returncode}), see {folder}/run.log")
    (folder / "run.log").write_text(text)
    if "failures = 0" not in text:
        raise ModelError(f"{simulator}: the testbench did not report zero failures")
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}
    return figures, time.time() - start


def compare_simulators(icarus, verilator):
    for name, value in icarus.items():
        other = verilator.get(name)
        if other is None or abs(other - value) > 1e-6 * max(1.0, abs(value)):
            raise ModelError(f"Icarus and Verilator disagree on {name}: {value} and {other}")


def run_reference(run, header, netlist, rs, minutes):
    """The loop settles on its own clock, then the core runs at that vtune. The operating point starts
    from hold switches of this corner's Rs, scaled by the 2440 ohm against 2495 ohm at which the
    clocked loop lands at tt; where the held point lies further from the clocked lock (40 mV at
    ss_hot), the deck stops unsettled after 2 us and is run again for 4 us."""
    start = time.time()
    notes = []
    for settle in (2e-6, 4e-6):
        deck = compose(BENCHES / "mismatch.sp", run, header, netlist, {"rhold": rs * 2440 / 2495, "settle": settle})
        try:
            return ngspice(deck, run, minutes), time.time() - start, notes
        except ModelError:
            if "the loop had not settled" not in deck.with_suffix(".log").read_text() or settle > 3e-6:
                raise
            notes.append(f"transistor loop not settled after {settle * 1e6:.0f} us, run again for 4 us")
    raise ModelError("transistor reference not run")


def error_pct(model, reference):
    return abs(model / reference - 1) * 100


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--minutes", type=float, default=20, help="time-out of each simulation")
    arguments = parser.parse_args()
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not header or not netlist or not vdd:
        raise ModelError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD must be set")
    vdd = float(vdd)
    run.mkdir(parents=True, exist_ok=True)
    (run / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
                                    "set ngbehavior=hsa\n")
    print(f"netlist simulated: {netlist}")
    with open(netlist) as handle:
        print("netlist begins: " + " | ".join(handle.readline().strip() for _ in range(2)))

    # NETLISTS
    spice = [netlist] + sorted(str(path) for path in (ROOT / "spice").glob("*.spice"))
    subcircuits = read_subcircuits(spice)
    networks = [node_network(subcircuits, *node) for node in NODES]
    mim_sizes = sorted({piece[2][1] for pieces, _ in networks for piece in pieces if piece[2][0] == "mim"})
    switch_lines = [words for _, banks in networks for bank in banks for words in bank]
    for name in ("rapgmc_scr", "rapgmc_dda", "rapgmc_tline"):
        if name not in subcircuits:
            raise ModelError(f"no subcircuit {name} in the netlists")
    scr_mims, scr_caps, _ = passives(subcircuits["rapgmc_scr"])
    dda_mims, _, _ = passives(subcircuits["rapgmc_dda"])
    line_mims, line_caps, _ = passives(subcircuits["rapgmc_tline"])
    shunt_units = [(size, count) for a, b, size, count in scr_mims if "v0p" in (a, b) and
                   ({a, b} - {"v0p"}) <= GROUNDS]
    hold_units = [(size, count) for a, b, size, count in dda_mims if {a, b} == {"foldy", "cz"}]
    line_units = [(size, count) for a, b, size, count in line_mims if "vtunec" in (a, b)]
    if not shunt_units or len(hold_units) != 1 or len(line_units) != 1:
        raise ModelError("the shunt, hold or tuning-line capacitor is not where the model expects it")
    resistors = []
    for name, net in (("rapgmc_dda", "cz"), ("rapgmc_tline", "vtunec")):
        found = [device_parameters(words) for words in subcircuits[name]
                 if "sky130_fd_pr__res_high_po" in words and net in words[1:3]]
        if len(found) != 1:
            raise ModelError(f"{name}: expected one resistor on {net}, found {len(found)}")
        resistors.append((spice_number(found[0]["w"]), spice_number(found[0]["l"])))
    mim_sizes = sorted(set(mim_sizes) | {size for size, _ in shunt_units + hold_units + line_units})

    # BLOCK RUNS
    # the cell sweep and the switched-capacitor run go side by side, and the transistor reference starts
    # as soon as Rs is known, each ngspice run on one thread
    started = time.time()
    pool = ThreadPoolExecutor(max_workers=3)
    cell_job = pool.submit(lambda: ngspice(compose(BENCHES / "model_cell.sp", run, header, netlist), run,
                                           arguments.minutes))
    scr_job = pool.submit(lambda: ngspice(compose(BENCHES / "model_scr.sp", run, header, netlist), run,
                                          arguments.minutes))
    rs = printed(scr_job.result(), "rs_ohm")
    reference_job = pool.submit(run_reference, run, header, netlist, rs, arguments.minutes)
    cell = cell_table(cell_job.result())
    text = ngspice(passive_deck(run, header, netlist, mim_sizes, switch_lines, resistors, cell[0]["vcm"]),
                   run, arguments.minutes)
    values = {size: printed(text, f"mim{index}") for index, size in enumerate(mim_sizes)}
    switch_off = [printed(text, f"switch{index}") for index in range(len(switch_lines))]
    zero, line_r = (printed(text, f"resistor{index}") for index in range(2))
    slicer = printed(text, "slicer")
    node_low, node_high = [], []
    offset = 0
    for k, (pieces, banks) in enumerate(networks):
        off = [sum(switch_off[offset:offset + len(banks[0])]),
               sum(switch_off[offset + len(banks[0]):offset + len(banks[0]) + len(banks[1])])]
        offset += len(banks[0]) + len(banks[1])
        node_low.append(side_capacitance(pieces, values, off, False))
        node_high.append(side_capacitance(pieces, values, off, True))
    node_low[-1] += slicer
    node_high[-1] += slicer
    dda = ngspice(compose(BENCHES / "model_dda.sp", run, header, netlist), run, arguments.minutes)
    characterised = time.time() - started

    v12 = cell[0]["v12"]
    lock = lock_estimate(cell, rs, v12)
    nearest = min(cell, key=lambda row: abs(row["vt"] - lock))
    cell_offset = nearest["offset_current"] / nearest["gm"]
    line_c = sum(values[size] * count for size, count in line_units) + sum(
        value for a, b, value in line_caps if "vtunec" in (a, b))
    shunt = (sum(values[size] * count for size, count in shunt_units) +
             sum(value for a, b, value in scr_caps if "v0p" in (a, b)) + 2 * nearest["cout"])
    # the loop amplifier's ceiling is not characterised; it is taken 0.1 V below vdd, above the VDD - 0.2 V
    # at which dda_balance_top holds balance, and no lock reaches it
    parameters = {"node_low_%d" % (k + 1): c for k, c in enumerate(node_low)}
    parameters.update({"node_high_%d" % (k + 1): c for k, c in enumerate(node_high)})
    parameters.update(v12=v12, rs=rs, shunt=shunt, amp_gm=printed(dda, "gm_dda_us") * 1e-6,
                      amp_up=printed(dda, "i_up_ua") * 1e-6, amp_down=printed(dda, "i_down_ua") * 1e-6,
                      amp_offset=printed(dda, "offset_mv") * 1e-3,
                      hold=sum(values[size] * count for size, count in hold_units), zero=zero,
                      vtune_top=vdd - 0.1, line_r=line_r, line_c=line_c, replica_offset=0.0)
    parameters.update({"cell_offset_%d" % k: cell_offset for k in range(1, 11)})
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    write_parameters(run / "parameters.txt", parameters, cell,
                     f"written by benches/model.py at {corner} from the block runs in this folder")
    # a known offset in each cell, 0, 1 mV and -1 mV in turn, for the offset check
    test = dict(parameters)
    test.update({"cell_offset_%d" % k: cell_offset + 1e-3 * ((k % 3) - 1) for k in range(1, 11)})
    write_parameters(run / "parameters_offset.txt", test, cell,
                     f"written by benches/model.py at {corner}: the parameters with a test offset in each cell")
    for name in PARAMETER_ORDER:
        print(f"parameter {name} {parameters[name]:.6g}")

    # MODEL
    icarus_job = pool.submit(run_testbench, run, "icarus", arguments.minutes)
    verilator_job = pool.submit(run_testbench, run, "verilator", arguments.minutes)
    (icarus, icarus_time), (figures, verilator_time) = icarus_job.result(), verilator_job.result()
    compare_simulators(icarus, figures)

    # TRANSISTOR REFERENCE
    reference, referenced, notes = reference_job.result()
    pool.shutdown()
    for note in notes:
        print(note)
    fc_low = printed(reference, "fc_low_mhz")
    fc_high = printed(reference, "fc_high_mhz")
    vtune_reference = printed(reference, "vtune_last")

    print(f"model vtune {figures['vtune_v']:.5f} V, transistor loop {vtune_reference:.5f} V")
    print(f"model cutoffs {figures['fc_low_mhz']:.4f} MHz and {figures['fc_high_mhz']:.4f} MHz, "
          f"transistors {fc_low:.4f} MHz and {fc_high:.4f} MHz")
    print(f"run time: block runs {characterised:.0f} s, model {icarus_time:.0f} s in Icarus and "
          f"{verilator_time:.0f} s in Verilator, transistor reference {referenced:.0f} s")
    print(f"fc_low_error_pct = {error_pct(figures['fc_low_mhz'], fc_low):.4f}")
    print(f"fc_high_error_pct = {error_pct(figures['fc_high_mhz'], fc_high):.4f}")
    print(f"gd_variation_pct = {max(figures['gd_variation_low_pct'], figures['gd_variation_high_pct']):.4f}")
    print(f"fc_low_model_mhz = {figures['fc_low_mhz']:.4f}")
    print(f"fc_high_model_mhz = {figures['fc_high_mhz']:.4f}")
    print(f"fc_low_reference_mhz = {fc_low:.4f}")
    print(f"fc_high_reference_mhz = {fc_high:.4f}")
    print(f"settle_us = {figures['settle_us']:.4f}")
    print(f"vtune_error_mv = {abs(figures['vtune_v'] - vtune_reference) * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, subprocess.TimeoutExpired, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
