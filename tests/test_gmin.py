import re
from pathlib import Path

import pytest

from kitrap import solver, tables
from kitrap.cells import load_cells
from kitrap.decks import run_deck
from kitrap.pins import leakage_deck, leakage_nw
from kitrap.tables import GMIN, sweep_gmin
from kitrap.checks.playback import reference_deck
from kitrap.corners import Corner
from kitrap.errors import KitrapError
from kitrap.flow import corner_tables, write_netlist

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "gmin"
TT = Corner("tt_025C_1v80", "tt", 1.8, 25)
INVERTER = "sky130_fd_sc_hd__inv_1"
SETTLED = 0.01               # leakage at a gmin against a tenth of it


def settled(at_gmin: float, at_tenth: float) -> bool:
    if not (at_gmin > 0 and at_tenth > 0):
        raise KitrapError(f"leakage {at_gmin:.4g} and {at_tenth:.4g} nW must both be positive")
    return abs(at_gmin / at_tenth - 1) <= SETTLED


# Where gmin comes from

def test_the_solver_takes_the_sweep_deck_gmin():
    assert sweep_gmin() == GMIN == solver.GMIN
    assert sweep_gmin(tables.DECK) == GMIN


def test_reader_takes_capitals_and_spaces():
    assert sweep_gmin(CASES / "spaced.sp") == 1e-19


@pytest.mark.parametrize("name, message", [
    ("none.sp", "gmin 0 times"),
    ("twice.sp", "gmin 2 times"),
    ("garbled.sp", "gmin=1e-2O is not a plain number"),
    ("zero.sp", "gmin=0 is not positive"),
    ("absent.sp", "No such file"),
])
def test_missing_or_garbled_gmin_fails(name, message):
    with pytest.raises(KitrapError, match=re.escape(f"sweep deck {CASES / name}: ") + ".*" + re.escape(message)):
        sweep_gmin(CASES / name)


def test_leakage_deck_reads_vgnd_at_the_gmin(tmp_path):
    _, specs = load_cells(ROOT / "cells" / "cells.toml")
    netlist = write_netlist(specs[INVERTER], TT, tmp_path)
    text = leakage_deck(specs[INVERTER], TT, netlist, tmp_path).read_text()
    assert f".option method=gear gmin={GMIN!r}\n" in text
    assert "FIND i(vvgnd)" in text and "Vvgnd 0 vgnd 0" in text
    text = leakage_deck(specs[INVERTER], TT, netlist, tmp_path, gmin=GMIN / 10).read_text()
    assert f"gmin={GMIN / 10!r}\n" in text


def test_playback_reference_runs_at_the_gmin():
    assert f" gmin={GMIN!r}\n" in reference_deck([], [], "tt", 25, "models.lib")


# The 1% bound

def test_settled_just_inside_and_past_both_ways():
    assert settled(1.0099, 1.0) and settled(1.0, 1.0099)
    assert not settled(1.0101, 1.0) and not settled(1.0, 1.0102)


def test_settled_fails_on_a_reading_that_is_not_positive():
    with pytest.raises(KitrapError, match="must both be positive"):
        settled(0.0, 0.2)
    with pytest.raises(KitrapError, match="must both be positive"):
        settled(0.2, float("nan"))


# The inverter with A low at tt, 25 C

def inverter_leakage(gmin: float, folder: Path, engine: str = "ngspice", table_set=None) -> float:
    _, specs = load_cells(ROOT / "cells" / "cells.toml")
    spec = specs[INVERTER]
    netlist = write_netlist(spec, TT, folder)
    deck = leakage_deck(spec, TT, netlist, folder / "decks", gmin=gmin)
    result = run_deck(deck, [{"a_level": 0}], engine, table_set)[0]
    return leakage_nw(result["supply"], TT.vdd, f"{INVERTER} at {TT.name}, gmin {gmin:g} S")


@pytest.mark.ngspice
def test_ngspice_inverter_leakage_has_settled_at_the_gmin(tmp_path):
    at_gmin = inverter_leakage(GMIN, tmp_path / "gmin")
    at_tenth = inverter_leakage(GMIN / 10, tmp_path / "tenth")
    assert settled(at_gmin, at_tenth), (at_gmin, at_tenth)


@pytest.mark.ngspice
def test_ngspice_inverter_leakage_still_moves_at_a_femtosiemens(tmp_path):
    # 1.3% from 1e-15 to 1e-16 S, just past the bound
    at_gmin = inverter_leakage(1e-15, tmp_path / "gmin")
    at_tenth = inverter_leakage(1e-16, tmp_path / "tenth")
    assert not settled(at_gmin, at_tenth), (at_gmin, at_tenth)
    assert at_gmin / at_tenth - 1 < 0.02, (at_gmin, at_tenth)


@pytest.mark.ngspice
def test_solver_inverter_leakage_has_settled_at_the_gmin(tmp_path, monkeypatch):
    readings = []
    for name, gmin in (("gmin", GMIN), ("tenth", GMIN / 10)):
        deck = tmp_path / f"table_sweep.{name}.sp"
        deck.write_text(tables.DECK.read_text().replace(f"gmin={GMIN!r}", f"gmin={gmin!r}"))
        assert sweep_gmin(deck) == gmin
        monkeypatch.setattr(tables, "DECK", deck)
        monkeypatch.setattr(solver, "GMIN", gmin)
        netlist = write_netlist(load_cells(ROOT / "cells" / "cells.toml")[1][INVERTER], TT, tmp_path / name)
        table_set = corner_tables([netlist], TT, tmp_path / name)
        readings.append(inverter_leakage(gmin, tmp_path / name, "kitrap", table_set))
    assert settled(*readings), readings
