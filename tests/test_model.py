import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import model  # noqa: E402

BANK = """\
.subckt section vdd vss csw np nn
xf1 np vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xf2 nn vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xs1 np bp sky130_fd_pr__cap_mim_m3_1 W=4 L=4
xs2 nn bn sky130_fd_pr__cap_mim_m3_1 W=4 L=4
xdummy bp bp sky130_fd_pr__cap_mim_m3_1 W=4 L=4
xsp bp csw vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2
xsn bn csw vss vss sky130_fd_pr__nfet_01v8 L=0.15
+ W=8 nf=2
cpn np nn 0.1p
.ends
"""

VALUES = {(5.0, 5.0): 1e-12, (4.0, 4.0): 2e-12}


def network(tmp_path, text=BANK):
    path = tmp_path / "section.spice"
    path.write_text(text)
    return model.node_network(model.read_subcircuits([path]), "section", "np", "nn", "bp", "bn")


# NUMBERS

def test_spice_numbers():
    assert model.spice_number("20f") == pytest.approx(20e-15)
    assert model.spice_number("1.5meg") == pytest.approx(1.5e6)
    assert model.spice_number("2m") == pytest.approx(2e-3)
    assert model.spice_number("2.43741e-14") == pytest.approx(2.43741e-14)
    assert model.spice_number("5") == 5


def test_spice_number_refuses_text():
    with pytest.raises(model.ModelError):
        model.spice_number("vdd")


# NODE CAPACITANCE

def test_side_capacitance_of_both_ranges(tmp_path):
    pieces, banks = network(tmp_path)
    assert len(banks[0]) == 1 and len(banks[1]) == 1
    # 10 MHz range: fixed 1 pF, switched 2 pF on a grounded plate, and the 0.1 pF between the sides
    # counts twice for a differential drive
    low = model.side_capacitance(pieces, VALUES, [0.5e-12, 0.5e-12], False)
    assert low == pytest.approx(3.2e-12)
    # 20 MHz range: 2 pF in series with the open switch's 0.5 pF
    high = model.side_capacitance(pieces, VALUES, [0.5e-12, 0.5e-12], True)
    assert high == pytest.approx(1e-12 + 0.4e-12 + 0.2e-12)


def test_side_capacitance_follows_the_switch(tmp_path):
    pieces, _ = network(tmp_path)
    small = model.side_capacitance(pieces, VALUES, [0.1e-12, 0.1e-12], True)
    large = model.side_capacitance(pieces, VALUES, [1e-12, 1e-12], True)
    assert small < large


def test_node_without_switch_fails(tmp_path):
    with pytest.raises(model.ModelError):
        network(tmp_path, BANK.replace("xsp bp csw", "xsp other csw"))


def test_node_without_switched_unit_fails(tmp_path):
    with pytest.raises(model.ModelError):
        network(tmp_path, BANK.replace("xs1 np bp", "xs1 np vss"))


def test_first_definition_wins(tmp_path):
    first = tmp_path / "first.spice"
    second = tmp_path / "second.spice"
    first.write_text(".subckt cell a b\nc1 a b 1p\n.ends\n")
    second.write_text(".subckt cell a b\nc1 a b 2p\n.ends\n")
    found = model.read_subcircuits([first, second])
    assert found["cell"][0][3] == "1p"


# RUN OUTPUT

def cell_lines(rows):
    text = []
    for vt, replica in rows:
        text.append(f"dc {vt:g} {replica:g} 0 0.118 0.99")
        text.append(f"ac {vt:g} 2e-4 2e-6 4e-14 6e-14 3e-14 -8e-15")
    return "\n".join(text) + "\n"


def test_cell_table_reads_each_point():
    rows = [(0.05 * k, 1e-5 + 1e-4 * k) for k in range(12)]
    table = model.cell_table(cell_lines(rows))
    assert len(table) == 12
    assert table[3]["replica"] == pytest.approx(3.1e-4)
    assert table[3]["cout"] == pytest.approx(6e-14)
    assert table[3]["crev"] == pytest.approx(-8e-15)


def test_cell_table_refuses_garbled_lines():
    rows = [(0.05 * k, 1e-5 + 1e-4 * k) for k in range(12)]
    text = cell_lines(rows).replace("ac 0.15 2e-4", "ac 0.15 2e-4 Note: stray")
    with pytest.raises((model.ModelError, ValueError)):
        model.cell_table(text)
    with pytest.raises(model.ModelError):
        model.cell_table(cell_lines(rows[:5]))
    with pytest.raises(model.ModelError):
        model.cell_table(cell_lines(rows).replace("ac 0.2 ", "ac 0.25 "))


def test_lock_between_points():
    # replica Gm rises 100 uS per 50 mV, so 400 uS (2500 ohm) lies at 0.2 V - 0.05 V / 10
    rows = [dict(vt=0.05 * k, replica=1e-5 + 1e-4 * k) for k in range(12)]
    assert model.lock_estimate(rows, 2500, 0.118) == pytest.approx(0.195)
    with pytest.raises(model.ModelError):
        model.lock_estimate(rows, 100, 0.118)


def test_printed_takes_the_last_value_and_needs_one():
    text = "rs_ohm = 2400\nrs_ohm = 2.49e3\n"
    assert model.printed(text, "rs_ohm") == pytest.approx(2490)
    with pytest.raises(model.ModelError):
        model.printed(text, "fc_low_mhz")


def test_error_is_a_magnitude():
    assert model.error_pct(10.3, 10.0) == pytest.approx(3.0)
    assert model.error_pct(9.7, 10.0) == pytest.approx(3.0)


# DECKS AND PARAMETERS

def test_compose_puts_the_netlist_first_and_parameters_last(tmp_path):
    deck = tmp_path / "decks" / "bench.sp"
    deck.parent.mkdir()
    deck.write_text("bench: title\n.lib /somewhere/models.lib tt\n.include part.sp\n.param rhold=2440\n"
                    "r1 a 0 {rhold}\n.end\n")
    run = tmp_path / "run"
    run.mkdir()
    lines = model.compose(deck, run, "header.spice", "cells.spice", {"rhold": 2000}).read_text().splitlines()
    assert lines[:3] == ["bench: title", ".include header.spice", ".include cells.spice"]
    assert not any(line.startswith(".lib") for line in lines)
    assert f".include {deck.parent / 'part.sp'}" in lines
    assert lines[-2:] == [".param rhold=2000", ".end"]


def test_compose_refuses_a_deck_that_sets_vdd(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("bench: title\n.param vdd=1.8 incm=0\n")
    with pytest.raises(model.ModelError):
        model.compose(deck, tmp_path, "h", "c")


def test_parameters_refuse_a_missing_or_odd_value(tmp_path):
    parameters = {name: 1.0 for name in model.PARAMETER_ORDER}
    rows = [dict(vt=0.1, gm=1, go=1, cin=1, cout=1, cff=1, crev=1, replica=1)]
    model.write_parameters(tmp_path / "parameters.txt", parameters, rows, "test")
    assert (tmp_path / "parameters.txt").read_text().startswith("node_low_1 1.0")
    parameters["rs"] = math.nan
    with pytest.raises(model.ModelError):
        model.write_parameters(tmp_path / "parameters.txt", parameters, rows, "test")
    del parameters["rs"]
    with pytest.raises(KeyError):
        model.write_parameters(tmp_path / "parameters.txt", parameters, rows, "test")
