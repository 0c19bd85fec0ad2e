"""Trap shift: the paired delay shift of the arc a trap moves, our solver against ngspice.

The reference offset is computed here from the formula and the model card, apart from the product's
trap code, and applied to the trap-free cell netlist by text. Our side runs the product's own flat
netlists (trapped and twin) through the solver in one batch, so both share one time grid.
"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import corners as corner_files
from .. import kit, ngspice
from ..arcs import ArcPoint, arc_deck, arc_figures, arc_params
from ..cells import cell_text, load_cells
from ..decks import START
from ..errors import KitrapError
from ..flow import corner_tables, write_netlist
from ..spice.values import EXPRESSION, number

CHARGE = 1.602176634e-19
EPSILON_0 = 8.8541878128e-12
AGREEMENT = 0.25
FLOOR = 10.0
GRID_POINT = (3, 3)              # transition and load positions of the compared point
NUDGE = 0.37e-12                 # start offset of the second twin, which shows the scatter


@dataclass
class Result:
    corner: str
    cell: str
    device: str
    table: str
    offset: float                # V, the reference gate offset
    ours: float                  # ns, trapped less twin
    reference: float             # ns
    scatter: float               # ns, largest twin-against-twin difference of the two engines

    @property
    def verdict(self) -> str:
        floor = FLOOR * self.scatter
        if abs(self.reference) <= floor or abs(self.ours) <= floor:
            return "undecided"
        if (self.ours > 0) != (self.reference > 0):
            return "sign differs"
        if abs(self.ours - self.reference) > AGREEMENT * abs(self.reference):
            return "outside 25%"
        return "pass"

    @property
    def passed(self) -> bool:
        return self.verdict == "pass"


def reference_offset(model: str, process: str, w: float, l: float, count: int, depth_nm: float,
                     lambda_nm: float) -> float:
    """Gate source value: +dVth for an nfet, -dVth for a pfet."""
    card = kit.model_card(model, process, w=w, l=l)
    cox = card["epsrox"] * EPSILON_0 / card["toxe"] * 1e-12          # F/um2
    dvth = count * CHARGE / (cox * w * l) * math.exp(-depth_nm / lambda_nm)
    if "nfet" in model:
        return dvth
    if "pfet" in model:
        return -dvth
    raise KitrapError(f"trap shift: {model} is neither an nfet nor a pfet")


def device_line(text: str, device: str) -> tuple[int, list[str]]:
    lines = text.splitlines()
    for number, line in enumerate(lines):
        tokens = line.split()
        if tokens and tokens[0].lower() == device.lower():
            if len(tokens) < 6:
                raise KitrapError(f"trap shift: device line of {device} is not d g s b model")
            return number, tokens
    raise KitrapError(f"trap shift: no device {device} in the cell netlist")


def device_size(tokens: list[str], device: str) -> tuple[float, float]:
    """w and l of an X device line in um. They are subcircuit parameters, so numparam reads them."""
    pairs = (token.split("=", 1) for token in tokens[6:] if "=" in token)
    values = {key.lower(): value for key, value in pairs}
    sizes = []
    for key in ("w", "l"):
        if key not in values:
            raise KitrapError(f"trap shift: device line of {device} has no {key}=")
        try:
            sizes.append(number(values[key], EXPRESSION))
        except ValueError:
            raise KitrapError(f"trap shift: {key}={values[key]} of {device} is not a number") from None
    return sizes[0], sizes[1]


def reference_netlist(spec, device: str, path: Path) -> str:
    """The trap-free cell with a source of value {trap_offset} in series with the device's gate."""
    lines = cell_text(spec).splitlines()
    number, tokens = device_line("\n".join(lines), device)
    gate = tokens[2]
    tokens[2] = f"{gate}_trapped"
    lines[number] = " ".join(tokens)
    lines.insert(number + 1, f"Vtrap_{device.lower()} {gate} {gate}_trapped {{trap_offset}}")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("* trap-shift reference netlist, written by kitrap.checks.trapshift\n"
                    ".param trap_offset=0\n" + "\n".join(lines) + "\n")
    return gate


def moved_arc(spec, model: str, gate: str) -> ArcPoint:
    """The arc whose output edge the trapped device drives, at its first sensitising side state."""
    pin = next((p for p in spec.inputs if p.lower() == gate.lower()), None)
    if pin is None:
        raise KitrapError(f"trap shift: gate {gate} of the trapped device is no input of {spec.name}")
    output_rises = "pfet" in model
    for side in spec.function.sensitising(pin):
        for input_rises in (True, False):
            if spec.function.evaluate({**side, pin: input_rises}) == output_rises:
                row, column = GRID_POINT
                return ArcPoint(pin, tuple(side.items()), input_rises, output_rises, row, column)
    raise KitrapError(f"trap shift: no arc of {spec.name} from {pin} drives its output that way")


def delays(results, point, vdd, where) -> list[float]:
    return [arc_figures(result, point, vdd, where)[0] for result in results]


def check_trap(corner, spec, trap, grid, folder: Path, build: Path) -> Result:
    where = f"{spec.name} at {corner.name}"
    text = cell_text(spec)
    _, tokens = device_line(text, trap.device)
    model = tokens[5].lower()
    w, l = device_size(tokens, trap.device)
    offset = reference_offset(model, corner.process, w, l, trap.count, trap.depth_nm, trap.lambda_nm)

    # ngspice on the check's own netlist
    gate = reference_netlist(spec, trap.device, folder / "reference" / f"{spec.name}.sp")
    point = moved_arc(spec, model, gate)
    deck = arc_deck(spec, corner, folder / "reference" / f"{spec.name}.sp", grid, folder / "reference")
    base = arc_params(spec, grid, point)
    runs = [{**base, "trap_offset": offset}, {**base, "trap_offset": 0.0},
            {**base, "trap_offset": 0.0, "start": START + NUDGE}]
    references = ngspice.run_points(deck, runs, folder=build / "ngspice")
    trapped, twin, nudged = delays(references, point, corner.vdd, where)
    reference, reference_scatter = trapped - twin, abs(nudged - twin)

    # our solver on the product's flat netlists, trapped and twin in one batch
    ours_folder = folder / "ours"
    trapped_netlist = write_netlist(spec, corner, ours_folder / "trapped")
    twin_netlist = write_netlist(spec, corner, ours_folder / "twin", zero_traps=True)
    tables = corner_tables([trapped_netlist, twin_netlist], corner, build)
    trapped_deck = arc_deck(spec, corner, trapped_netlist, grid, ours_folder / "trapped")
    twin_deck = arc_deck(spec, corner, twin_netlist, grid, ours_folder / "twin")
    ours_trapped, ours_twin, ours_nudged = paired_run(trapped_deck, twin_deck, base, tables, point,
                                                     corner.vdd, where)
    ours, ours_scatter = ours_trapped - ours_twin, abs(ours_nudged - ours_twin)

    table = "cell_rise" if point.output_rises else "cell_fall"
    return Result(corner.name, spec.name, trap.device, f"{point.pin} {table}", offset, ours, reference,
                  max(reference_scatter, ours_scatter))


def paired_run(trapped_deck, twin_deck, params, tables, point, vdd, where):
    from ..solver import simulate
    from ..spice import flatten, parse_file
    from ..spice.measure import require_measures

    twin = parse_file(twin_deck)
    twin_points = [params, {**params, "start": START + NUDGE}]
    circuits = [flatten(parse_file(trapped_deck), params=params)]
    circuits += [flatten(twin, params=twin_params) for twin_params in twin_points]
    _, results = simulate(circuits, tables, name=f"{trapped_deck} with its twin")
    require_measures(trapped_deck, [params], results[:1], f" in the paired run of {where}")
    require_measures(twin_deck, twin_points, results[1:], f" in the paired run of {where}")
    return delays(results, point, vdd, where)


def run(corner_file: Path, folder: Path | None = None, build: Path = Path("build")) -> list[Result]:
    """Every trap of the corner file; the work goes to folder, by default build/checks/trapshift, and
    the device tables to the cache under build."""
    folder = build / "checks" / "trapshift" if folder is None else folder
    _, corners = corner_files.load(corner_file)
    grid, specs = load_cells()
    results = []
    for corner in corners.values():
        for trap in corner.traps:
            if trap.cell is None:
                raise KitrapError(f"{corner_file}: trap shift runs on leaf-cell traps only")
            spec = specs[trap.cell]
            single = corner_files.Corner(corner.name, corner.process, corner.vdd, corner.temp, (trap,))
            work = folder / corner.name / trap.device.lower()
            results.append(check_trap(single, spec, trap, grid, work, build))
    if not results:
        raise KitrapError(f"{corner_file}: no traps to check")
    return results


def report(results: list[Result]) -> str:
    lines = [f"{'corner':<22} {'cell':<16} {'device':<6} {'arc':<12} {'offset mV':>9} {'ours ps':>9} "
             f"{'ngspice ps':>10} {'scatter ps':>10}  verdict"]
    for r in results:
        lines.append(f"{r.corner:<22} {r.cell:<16} {r.device:<6} {r.table:<12} {r.offset * 1e3:9.2f} "
                     f"{r.ours * 1e3:9.3f} {r.reference * 1e3:10.3f} {r.scatter * 1e3:10.4f}  {r.verdict}")
    return "\n".join(lines)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m kitrap.checks.trapshift")
    parser.add_argument("corners", type=Path)
    parser.add_argument("--build", type=Path, default=Path("build"), help="folder for the tables and the work")
    args = parser.parse_args(argv)
    results = run(args.corners, build=args.build)
    print(report(results))
    failed = [r for r in results if not r.passed]
    print(f"trap shift {'FAIL' if failed else 'PASS'}: {len(results) - len(failed)} of {len(results)} traps pass")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
