import os
import re
from pathlib import Path

import pytest

from kitrap import kit
from kitrap.errors import KitError
from kitrap.ngspice import run_script
from kitrap.spice.values import EXPRESSION, LITERAL

CASES = Path(__file__).parent / "cases" / "kit"
MIL_CASES = Path(__file__).parent / "cases" / "kit_mil"
PDK = Path(os.environ["PDK_ROOT"])


# Model library path

def test_models_path_from_argument():
    path = kit.models_path(CASES)
    assert path == CASES / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"


def test_models_path_from_environment(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(CASES))
    assert kit.models_path().parent.name == "combined"


def test_models_path_without_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        kit.models_path()


def test_models_path_missing_root(tmp_path):
    with pytest.raises(KitError, match=str(tmp_path / "absent")):
        kit.models_path(tmp_path / "absent")


def test_models_path_unknown_kit():
    with pytest.raises(KitError, match=f"kit nokit not found under {re.escape(str(PDK))}"):
        kit.models_path(PDK, kit="nokit")


def test_models_path_missing_library(tmp_path):
    (tmp_path / "sky130A" / "libs.tech" / "combined").mkdir(parents=True)
    with pytest.raises(KitError, match="sky130.lib.spice"):
        kit.models_path(tmp_path)


# Sections

def test_sections_of_small_library():
    assert kit.sections(kit.models_path(CASES)) == ["tt", "ss", "mc", "ll"]


def test_unknown_process_is_named():
    with pytest.raises(KitError, match="'fs'"):
        kit.check_process("fs", kit.models_path(CASES))
    with pytest.raises(KitError, match="'fs' is not a section"):
        kit.model_card("nfet_01v8", "fs", pdk_root=CASES)


def test_missing_include_is_named():
    with pytest.raises(KitError, match="missing.spice"):
        kit.model_card("nfet_01v8", "ll", pdk_root=CASES)


# Expressions

def test_numbers_with_scale_suffixes():
    nothing = {}.__getitem__
    assert kit.evaluate("4.4n", nothing, LITERAL) == pytest.approx(4.4e-9)
    assert kit.evaluate("2meg", nothing, LITERAL) == pytest.approx(2e6)
    assert kit.evaluate("11.60E-09", nothing, EXPRESSION) == pytest.approx(1.16e-8)
    assert kit.evaluate("1.0u", nothing, EXPRESSION) == pytest.approx(1e-6)


def test_mil_follows_context():
    nothing = {}.__getitem__
    assert kit.evaluate("1mil", nothing, LITERAL) == pytest.approx(25.4e-6)
    assert kit.evaluate("1mil", nothing, EXPRESSION) == pytest.approx(1e-3)
    assert kit.evaluate("{1mil}", nothing, LITERAL) == pytest.approx(1e-3)
    assert kit.evaluate("'2*1mil'", nothing, LITERAL) == pytest.approx(2e-3)


@pytest.mark.parametrize("text", ["1.2.3", "1mi l", "{2*1.2.3}"])
def test_garbled_number_fails(text):
    with pytest.raises(ValueError, match="expected"):
        kit.evaluate(text, {}.__getitem__, LITERAL)


def test_expression_arithmetic():
    names = {"a": 2.0, "b": 3.0}
    assert kit.evaluate("{a*(b+1)/4 - 2**3}", names.__getitem__, EXPRESSION) == pytest.approx(-6.0)
    assert kit.evaluate("'sqrt(a*8)' + -b", names.__getitem__, EXPRESSION) == pytest.approx(1.0)


def test_statistical_draw_vanishes_only_when_weighted_by_zero():
    zero = kit.evaluate("{1.0} + 0*agauss(0,1,1)", lambda name: 0.0, EXPRESSION)
    assert zero == 1.0
    assert kit.evaluate("1.0 + 2*gauss(0,1,1)", lambda name: 0.0, EXPRESSION) is kit.STATISTICAL


def test_assignments_split():
    assert kit.assignments("l = 1 w={2*l} nrd = '0.14/w'") == {"l": "1", "w": "{2*l}", "nrd": "'0.14/w'"}


# Model cards of the small library

def test_card_with_parameter_expressions():
    card = kit.model_card("nfet_01v8", "tt", pdk_root=CASES)
    assert card["toxe"] == pytest.approx(4.0e-9)
    assert card["epsrox"] == pytest.approx(3.9)
    assert card["rsh"] == pytest.approx(500.0)
    assert card["wint"] == 0.0
    assert card["vth0"] == 0.5
    assert "toxm" not in card
    assert card["polarity"] == 1.0


def test_card_follows_process():
    assert kit.model_card("sky130_fd_pr__nfet_01v8", "ss", pdk_root=CASES)["toxe"] == pytest.approx(4.4e-9)


def test_card_bin_and_instance_size():
    card = kit.model_card("nfet_01v8", "tt", w=2.0, l=0.15, pdk_root=CASES)
    assert card["vth0"] == 0.6
    assert card["rsh"] == pytest.approx(450.0)
    with pytest.raises(KitError, match="no model bin"):
        kit.model_card("nfet_01v8", "tt", w=2.0, l=0.1, pdk_root=CASES)


def test_pfet_card_is_pmos():
    card = kit.model_card("pfet_01v8", "tt", pdk_root=CASES)
    assert card["polarity"] == -1.0
    assert card["toxe"] == pytest.approx(4.2e-9)


def test_unknown_device():
    with pytest.raises(KitError, match="nfet_missing"):
        kit.model_card("nfet_missing", "tt", pdk_root=CASES)


def test_unknown_parameter_is_named():
    with pytest.raises(KitError, match="sw_missing"):
        kit.model_card("nfet_unknown", "tt", pdk_root=CASES)


def test_parameter_cycle_is_named():
    with pytest.raises(KitError, match="first"):
        kit.model_card("nfet_cycle", "tt", pdk_root=CASES)


def test_garbled_expression_is_named():
    with pytest.raises(KitError, match="toxe"):
        kit.model_card("nfet_garbled", "tt", pdk_root=CASES)


def test_statistical_parameter_is_named():
    with pytest.raises(KitError, match="wint .*statistical"):
        kit.model_card("nfet_01v8", "mc", pdk_root=CASES)


def test_cox_of_small_library():
    # 3.9 * 8.8541878128e-12 F/m / 4.0e-9 m = 8.6328e-3 F/m^2
    assert kit.cox("nfet_01v8", "tt", pdk_root=CASES) == pytest.approx(8.6328e-15, rel=1e-4)
    assert kit.toxe_nm("nfet_01v8", "ss", pdk_root=CASES) == pytest.approx(4.4)


# The suffix mil in model files

# device, its card's rsh; 1000mil is 0.0254 as a literal and 1 in numparam
MIL_CARDS = [
    ("bare", 0.0254),            # bare card value
    ("braced", 1.0),
    ("quoted", 1.0),
    ("section", 1.0),            # .param of the library section
    ("name", 1.0),               # bare name of that .param
    ("default", 1.0),            # .subckt default
    ("local", 1.0),              # .param inside the subcircuit
]


@pytest.mark.parametrize("device, rsh", MIL_CARDS)
def test_mil_in_model_files(device, rsh):
    assert kit.model_card(f"res_{device}", "tt", pdk_root=MIL_CASES)["rsh"] == pytest.approx(rsh, rel=1e-12)


@pytest.mark.ngspice
def test_mil_in_model_files_against_ngspice(tmp_path):
    lines = ["model file values", f'.lib "{kit.models_path(MIL_CASES)}" tt', "vp p 0 1"]
    lines += [f"x{device} p 0 sky130_fd_pr__res_{device}" for device, _ in MIL_CARDS]
    lines += [".control", "op"]
    for device, _ in MIL_CARDS:
        lines += [f"let value = @r.x{device}.r1[resistance]", f'echo "@@value {device} $&value"']
    output = run_script("\n".join(lines + [".endc", ".end"]) + "\n", tmp_path, "kit_mil")
    found = {device: float(value) for device, value in re.findall(r"^@@value (\S+) (\S+)$", output, re.MULTILINE)}
    assert sorted(found) == sorted(device for device, _ in MIL_CARDS)
    for device, _ in MIL_CARDS:
        ours = kit.model_card(f"res_{device}", "tt", pdk_root=MIL_CASES)["rsh"]
        assert found[device] == pytest.approx(ours, rel=1e-6), device


# The installed kit

def test_kit_sections():
    names = kit.sections(kit.models_path(PDK))
    assert {"tt", "ss", "ff", "sf", "fs"} <= set(names)


def test_kit_cox_of_nfet_against_a_hand_calculation():
    # toxe 4.148 nm, epsrox 3.9: 3.9 * 8.8541878128e-12 / 4.148e-9 = 8.3248e-3 F/m^2 = 8.32 fF/um^2
    assert kit.toxe_nm("nfet_01v8", "tt", pdk_root=PDK) == pytest.approx(4.148)
    assert kit.cox("nfet_01v8", "tt", pdk_root=PDK) == pytest.approx(8.3248e-15, rel=1e-4)


def test_kit_pfet_oxide():
    assert kit.toxe_nm("pfet_01v8", "tt", pdk_root=PDK) == pytest.approx(4.23)
    assert kit.model_card("pfet_01v8", "ss", pdk_root=PDK)["polarity"] == -1.0


def test_kit_bin_of_pass_gate():
    card = kit.model_card("nfet_01v8", "tt", w=0.42, l=0.15, pdk_root=PDK)
    assert card["lmin"] == pytest.approx(1.5e-7)
    assert card["wmin"] == pytest.approx(4.2e-7)
