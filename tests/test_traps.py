import math
import os
from pathlib import Path

import pytest

from kitrap import traps
from kitrap.checks import trapshift
from kitrap.errors import CornerError, KitrapError

PDK = Path(os.environ["PDK_ROOT"])
CASES = Path(__file__).parent / "cases" / "kit"



def nfet_shift(**changes):
    arguments = dict(device="nfet_01v8", process="tt", w=0.42, l=0.15, count=1, pdk_root=PDK)
    arguments.update(changes)
    return traps.shift(**arguments)


def test_one_trap_at_interface_against_a_hand_calculation():
    # q / (Cox W L) = 1.602176634e-19 / (8.3248e-15 * 0.42 * 0.15) = 3.0549e-4 V
    value = nfet_shift()
    assert value == pytest.approx(3.0549e-4, rel=1e-3)
    assert round(value * 1e3, 2) == 0.31


def test_shift_scales_with_count_depth_and_area():
    one = nfet_shift()
    assert nfet_shift(count=300) == pytest.approx(300 * one)
    assert nfet_shift(depth_nm=1.5, lambda_nm=1.5) == pytest.approx(one * math.exp(-1.0))
    assert nfet_shift(depth_nm=1.0, lambda_nm=2.0) > nfet_shift(depth_nm=1.0, lambda_nm=1.0)
    assert nfet_shift(w=0.84) == pytest.approx(one / 2)
    assert nfet_shift(l=0.30) == pytest.approx(one / 2)


def test_pfet_shift_uses_its_own_oxide():
    # toxe 4.23 nm: q / (3.9 * 8.8541878128e-12 / 4.23e-9 * 1e-12 * 1.0 * 0.15) = 1.3084e-4 V
    value = traps.shift("pfet_01v8", "tt", 1.0, 0.15, 1, pdk_root=PDK)
    assert value == pytest.approx(1.3084e-4, rel=1e-3)


@pytest.mark.parametrize("count", [1, 1000])
def test_count_limits_are_inclusive(count):
    assert nfet_shift(count=count) > 0


@pytest.mark.parametrize("count", [0, 1001, -1])
def test_count_out_of_range(count):
    with pytest.raises(CornerError, match=f"count {count} is outside 1..1000"):
        nfet_shift(count=count)


@pytest.mark.parametrize("count", [1.5, 2.0, True, "3", None])
def test_count_not_an_integer(count):
    with pytest.raises(CornerError, match="count .* is not an integer"):
        nfet_shift(count=count)


@pytest.mark.parametrize("lambda_nm", [1.0, 2.0])
def test_lambda_limits_are_inclusive(lambda_nm):
    assert nfet_shift(lambda_nm=lambda_nm) > 0


@pytest.mark.parametrize("lambda_nm", [0.99, 2.01])
def test_lambda_out_of_range(lambda_nm):
    with pytest.raises(CornerError, match=f"lambda_nm {lambda_nm} is outside"):
        nfet_shift(lambda_nm=lambda_nm)


@pytest.mark.parametrize("lambda_nm", [float("nan"), "1.5", None])
def test_lambda_garbled(lambda_nm):
    with pytest.raises(CornerError, match="lambda_nm"):
        nfet_shift(lambda_nm=lambda_nm)


def test_depth_limits_are_inclusive():
    assert nfet_shift(depth_nm=0.0) > nfet_shift(depth_nm=4.148) > 0


def test_depth_below_interface():
    with pytest.raises(CornerError, match="depth_nm -0.01 is below 0 nm"):
        nfet_shift(depth_nm=-0.01)


def test_depth_beyond_oxide():
    with pytest.raises(CornerError, match="depth_nm 4.158 is beyond the oxide thickness 4.148 nm"):
        nfet_shift(depth_nm=4.148 + 0.01)


def test_pfet_depth_limit_is_its_own_oxide():
    assert traps.shift("pfet_01v8", "tt", 1.0, 0.15, 1, depth_nm=4.2, pdk_root=PDK) > 0
    with pytest.raises(CornerError, match="4.24 is beyond"):
        traps.shift("pfet_01v8", "tt", 1.0, 0.15, 1, depth_nm=4.24, pdk_root=PDK)


@pytest.mark.parametrize("name, value", [("w", 0.0), ("l", -0.15)])
def test_size_must_be_positive(name, value):
    with pytest.raises(CornerError, match=f"{name} {value} um must be positive"):
        nfet_shift(**{name: value})


def test_unknown_device_or_process_is_named():
    with pytest.raises(CornerError, match="nfet_missing"):
        nfet_shift(device="nfet_missing")
    with pytest.raises(CornerError, match="'fs' is not a section"):
        traps.shift("nfet_01v8", "fs", 0.42, 0.15, 1, pdk_root=CASES)


def test_gate_source_weakens_both_polarities():
    assert traps.gate_source_value("nfet_01v8", 0.01) == 0.01
    assert traps.gate_source_value("sky130_fd_pr__pfet_01v8", 0.01) == -0.01
    assert traps.gate_source_value("sky130_fd_pr__special_nfet_pass", 0.02) == 0.02
    assert traps.gate_source_value("pfet_01v8_hvt", 0.0) == 0.0


def test_gate_source_rejects_bad_input():
    with pytest.raises(CornerError, match="res_generic_po"):
        traps.gate_source_value("res_generic_po", 0.01)
    with pytest.raises(CornerError, match="must not be negative"):
        traps.gate_source_value("nfet_01v8", -0.01)
    with pytest.raises(CornerError, match="dvth"):
        traps.gate_source_value("nfet_01v8", float("inf"))


# Trap shift check

TRAP_SHIFT = Path(__file__).parent / "cases" / "trap_shift.toml"


def device_tokens(sizes: str) -> list[str]:
    return f"XNA Y A mid VNB sky130_fd_pr__nfet_01v8 {sizes} ad=0.1885 as=0.06825".split()


def test_device_size_of_a_cell_line():
    assert trapshift.device_size(device_tokens("w=0.65 l=0.15"), "XNA") == pytest.approx((0.65, 0.15))
    # w and l are subcircuit parameters, which numparam reads with mil as milli
    assert trapshift.device_size(device_tokens("W=650mil L=150mil"), "XNA") == pytest.approx((0.65, 0.15))


@pytest.mark.parametrize("sizes, message", [
    ("w=0.65", "device line of XNA has no l="),
    ("l=0.15", "device line of XNA has no w="),
    ("w=0.6.5 l=0.15", "w=0.6.5 of XNA is not a number"),
    ("w=0.65 l={2*lmin}", r"l=\{2\*lmin\} of XNA is not a number"),
])
def test_device_size_missing_or_garbled(sizes, message):
    with pytest.raises(KitrapError, match=message):
        trapshift.device_size(device_tokens(sizes), "XNA")


def test_trap_shift_works_under_its_build_folder(tmp_path, monkeypatch):
    calls = []

    def check_trap(corner, spec, trap, grid, folder, build):
        calls.append((trap.device, folder, build))
        return trap.device

    monkeypatch.setattr(trapshift, "check_trap", check_trap)
    assert trapshift.run(TRAP_SHIFT, build=tmp_path) == ["XNA", "XP"]
    work = tmp_path / "checks" / "trapshift" / "tt_025C_1v80_traps"
    assert calls == [("XNA", work / "xna", tmp_path), ("XP", work / "xp", tmp_path)]

    calls.clear()
    trapshift.run(TRAP_SHIFT)
    assert calls[0][1:] == (Path("build/checks/trapshift/tt_025C_1v80_traps/xna"), Path("build"))


def test_trap_shift_command_line_takes_a_build_folder(tmp_path, monkeypatch, capsys):
    given = []
    passing = trapshift.Result("tt_025C_1v80_traps", "kitrap_inv_1", "XP", "A cell_rise", -0.01, 0.002, 0.002,
                               1e-5)

    def run(corner_file, build):
        given.append((corner_file, build))
        return [passing]

    monkeypatch.setattr(trapshift, "run", run)
    assert trapshift.main([str(TRAP_SHIFT), "--build", str(tmp_path)]) == 0
    assert trapshift.main([str(TRAP_SHIFT)]) == 0
    assert given == [(TRAP_SHIFT, tmp_path), (TRAP_SHIFT, Path("build"))]
    assert "trap shift PASS: 1 of 1 traps pass" in capsys.readouterr().out
