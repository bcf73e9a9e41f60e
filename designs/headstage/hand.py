"""Hand-equation seed of the headstage: budget and gm/ID tables in, sizes out, for either kit.

Run as `build/venv/bin/python designs/headstage/hand.py --kit KIT` to print the sizes, with --write to replace
designs/headstage/KIT/seed.toml (and --sizes to make them the design's sizes.toml too), or with
--explain for the figures behind them. The budget is designs/headstage/KIT/budget.toml, and every
device figure comes from the tables of `saunter gmid`.
"""

import argparse
import dataclasses
import math
import pathlib
import tomllib

from saunter import gmid, kits, render
from saunter import sizes as sizing

DESIGN = pathlib.Path(__file__).resolve().parent
ROOT = DESIGN.parents[1]
GRID = 0.01


class SeedError(ValueError):
    pass


@dataclasses.dataclass
class Seed:
    sizes: dict
    predicted: dict
    lines: list


def load_budget(kit_name, design=DESIGN):
    path = pathlib.Path(design) / kit_name / "budget.toml"
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SeedError(f"budget {path}: {error}") from None


def pair(budget, tables):
    """Fewest pair fingers whose noise at 10 kHz, both devices, stays inside the pair's share."""
    role, corner = budget["pair"], budget["corner"]
    table = tables.device(role["model"])
    side = budget["currents"]["tail"] * 1e-6 / 2
    share = budget["noise"]["pair"] * 1e-9
    for fingers in range(role["multiple"], role["most"] + 1, role["multiple"]):
        point = table.at_current(corner, role["l"], side / (fingers * table.width))
        # a row's noise is for the reference current; at fixed VGS it scales as 1/sqrt(W)
        noise = math.sqrt(2) * point.noise_10k * math.sqrt(table.reference / side)
        if noise <= share:
            return {"point": point, "fingers": fingers, "gm": point.gm_id * side, "noise": noise,
                    "sizes": {"model": role["model"], "w": table.width, "l": role["l"], "fingers": fingers}}
    raise SeedError(f"no pair of at most {role['most']} fingers meets {budget['noise']['pair']} nV/rtHz at {corner}")


def mirror(budget, tables, gm_pair):
    """The mirror at the gm/ID that puts its gm at the budget's share of the pair's."""
    role, corner = budget["mirror"], budget["corner"]
    table = tables.device(role["model"])
    side = budget["currents"]["tail"] * 1e-6 / 2
    gm = role["gm_share"] * gm_pair
    point = table.lookup(corner, role["l"], gm / side)
    fingers = max(1, round(side / point.id_w / table.width))
    # what the rounded width gives
    actual = table.at_current(corner, role["l"], side / (fingers * table.width))
    noise = math.sqrt(2) * actual.noise_10k * math.sqrt(table.reference / side) * actual.gm_id * side / gm_pair
    return {"point": actual, "gm": actual.gm_id * side, "overdrive": 2 / actual.gm_id, "noise": noise,
            "sizes": {"model": role["model"], "w": table.width, "l": role["l"], "fingers": fingers}}


def stage2(budget, tables):
    role, corner = budget["stage2"], budget["corner"]
    table = tables.device(role["model"])
    current = budget["currents"]["stage2"] * 1e-6
    point = table.at_current(corner, role["l"], current / (role["fingers"] * table.width), vds=role.get("vds"))
    return {"point": point, "gm": point.gm_id * current,
            "sizes": {"model": role["model"], "w": table.width, "l": role["l"], "fingers": role["fingers"]}}


def resistor_length(budget, tables, resistance, width):
    """The length of a poly resistor at the budget's rz_corner, a whole number of um in each of the odd number of
    pieces of at most 40 um that both generators draw."""
    sheet, fixed = tables.resistor(budget["loop"]["rz_corner"])
    length = (resistance - fixed) / sheet * width
    pieces = resistor_pieces(length)
    piece = max(1, round(length / pieces))
    # a rounded length that the generators would cut into fewer pieces is lengthened until they cut it into these
    while resistor_pieces(piece * pieces) != pieces:
        piece += 1
    return float(piece * pieces)


def resistor_pieces(length):
    """The generators' rule: an odd number of pieces of at most 40 um."""
    pieces = math.ceil(length / 40.0)
    return pieces + 1 - pieces % 2


def output_stage(budget, tables):
    """The class-AB load mp7 at the bias unit's current density: cb for the coupling of x1 to its gate, rb for the
    time constant that holds that coupling through a slew."""
    role, corner, bias = budget["class_ab"], budget["corner"], budget["bias"]
    table = tables.device(bias["model"])
    current = budget["currents"]["stage2"] * 1e-6
    fingers = round(budget["currents"]["stage2"] / budget["currents"]["reference"])
    point = table.at_current(corner, bias["l"], current / (fingers * table.width))
    gate = point.cgg_w * table.width * fingers
    side = role["cb_unit"]
    unit = tables.mim_capacitance(corner, side, side)
    units = math.ceil(role["coupling"] / (1 - role["coupling"]) * gate / unit)
    cb = units * unit
    resistance = role["tau_us"] * 1e-6 / (cb + gate)
    length = resistor_length(budget, tables, resistance, role["rb_width"])
    return {"gm": point.gm_id * current, "gate": gate, "cb": cb, "coupling": cb / (cb + gate), "rb": resistance,
            "rb_drawn": tables.resistance(corner, role["rb_width"], length),
            "cb_sizes": {"model": budget["kits"]["mim_cap"], "w": side, "l": side, "units": units},
            "rb_sizes": {"model": budget["kits"]["resistor"], "w": role["rb_width"], "l": length}}


def compensation(budget, tables, gm_pair, gm_stage2):
    """Cc from the pair's gm and the bandwidth target. Rz puts the zero at the reset-mode second pole over zero_factor;
    gm_stage2 is the output stage's gm at the unity-gain frequency, mn6's and the coupled share of mp7's."""
    loop, corner = budget["loop"], budget["corner"]
    side = loop["cc_unit"]
    unit = tables.mim_capacitance(corner, side, side)
    units = math.ceil(gm_pair / (2 * math.pi * loop["gbw_hz"]) / unit)
    cc = units * unit
    resistance = loop["zero_factor"] * (1 + loop["reset_load_pf"] * 1e-12 / cc) / gm_stage2
    width = loop["rz_width"]
    length = resistor_length(budget, tables, resistance, width)
    return {"cc": cc, "rz": resistance, "rz_drawn": tables.resistance(corner, width, length),
            "cc_sizes": {"model": budget["kits"]["mim_cap"], "w": side, "l": side, "units": units},
            "rz_sizes": {"model": budget["kits"]["resistor"], "w": width, "l": length}}


def _trim_codes(budget, tables, fixed_side, unit_side):
    """The exact trim code at each corner that brings the integrating capacitance to C_F."""
    feedback = budget["feedback"]
    wanted = feedback["c_f_ff"] * 1e-15 - feedback["cf_wiring_ff"] * 1e-15
    codes = {}
    for corner in tables.device(budget["pair"]["model"]).corners:
        fixed = tables.mim_capacitance(corner, fixed_side, fixed_side, feedback["fixed_units"])
        unit = tables.mim_capacitance(corner, unit_side, unit_side) + feedback["trim_wiring_ff"] * 1e-15
        codes[corner] = (wanted - fixed) / unit
    return codes


def feedback_capacitor(budget, tables):
    """The smallest trim unit whose range keeps the budget's spare codes at both ends, over the corners."""
    feedback = budget["feedback"]
    top = 2 ** feedback["bits"] - 1
    slow, fast = feedback["slow_corner"], feedback["fast_corner"]
    unit_side = feedback["first_unit"]
    for _ in range(400):
        # the same number of spare codes below the slow corner's code and above the fast corner's
        low, high = 1.0, 40.0
        for _ in range(60):
            middle = (low + high) / 2
            codes = _trim_codes(budget, tables, middle, unit_side)
            low, high = (middle, high) if codes[slow] > top - codes[fast] else (low, middle)
        fixed_side = round(middle / GRID) * GRID
        codes = _trim_codes(budget, tables, fixed_side, unit_side)
        if codes[slow] >= feedback["spare"] and codes[fast] <= top - feedback["spare"]:
            break
        unit_side = round(unit_side + 0.05, 2)
    else:
        raise SeedError("no trim unit keeps the spare codes")
    code = round(codes["tt"])
    step = tables.mim_capacitance("tt", unit_side, unit_side) + feedback["trim_wiring_ff"] * 1e-15
    nominal = (tables.mim_capacitance("tt", fixed_side, fixed_side, feedback["fixed_units"]) + code * step
               + feedback["cf_wiring_ff"] * 1e-15)
    return {"codes": codes, "code": code, "step": step / nominal, "unit": step,
            "fixed": {"model": budget["kits"]["mim_cap"], "w": fixed_side, "l": fixed_side, "units": feedback["fixed_units"]},
            "trim": {"model": budget["kits"]["mim_cap"], "w": unit_side, "l": unit_side, "bits": feedback["bits"]}}


def seed(kit_name, design=DESIGN, tables=None):
    """Sizes and the figures they were sized for, at the budget's corner."""
    kit = kits.kit(kit_name)
    budget = load_budget(kit.name, design)
    try:
        return _seed(kit, budget, tables or gmid.load(design, kit.name, root=ROOT))
    except KeyError as missing:
        raise SeedError(f"the {kit.name} budget has no {missing}") from None


def _seed(kit, budget, tables):
    budget["kits"] = {"mim_cap": kit.device("mim_cap"), "resistor": kit.device("resistor")}

    first = pair(budget, tables)
    load = mirror(budget, tables, first["gm"])
    second = stage2(budget, tables)
    output = output_stage(budget, tables)
    comp = compensation(budget, tables, first["gm"], second["gm"] + output["coupling"] * output["gm"])
    feedback = feedback_capacitor(budget, tables)
    currents, bias = budget["currents"], budget["bias"]
    switches = budget["switches"]

    operating = {"vcm": budget["operating"]["vcm"], "ibias_ua": currents["reference"],
                 "swing_low": budget["operating"]["swing_low"], "swing_high": budget["operating"]["swing_high"],
                 "trim_code": feedback["code"], "trim_step": round(feedback["step"], 5)}
    bias_unit = {"model": bias["model"], "w": tables.device(bias["model"]).width, "l": bias["l"]}
    sizes = {
        "operating": operating,
        "bias": bias_unit | {"fingers": 1},
        "tail": bias_unit | {"fingers": round(currents["tail"] / currents["reference"])},
        "pair": first["sizes"],
        "mirror": load["sizes"],
        "stage2": second["sizes"],
        "load2": bias_unit | {"fingers": round(currents["stage2"] / currents["reference"])},
        **{name: dict(entry) | {"fingers": 1} for name, entry in switches.items()},
        "cb": output["cb_sizes"],
        "rb": output["rb_sizes"],
        "rz": comp["rz_sizes"],
        "cc": comp["cc_sizes"],
        "cf": feedback["fixed"],
        "trim": feedback["trim"],
    }
    total = math.hypot(first["noise"], load["noise"])
    predicted = {"corner": budget["corner"], "pair_gm": first["gm"], "pair_gm_id": first["point"].gm_id,
                 "mirror_overdrive": load["overdrive"], "mirror_gm": load["gm"], "stage2_gm": second["gm"],
                 "load2_gm": output["gm"], "load2_gate": output["gate"], "cb": output["cb"],
                 "coupling": output["coupling"], "rb": output["rb"], "rb_drawn": output["rb_drawn"],
                 "cc": comp["cc"], "rz": comp["rz"], "rz_drawn": comp["rz_drawn"], "noise_10k": total,
                 "trim_codes": feedback["codes"], "trim_unit": feedback["unit"]}
    lines = [
        f"at {budget['corner']}: pair gm {first['gm'] * 1e6:.2f} uS at gm/ID {first['point'].gm_id:.1f}, "
        f"{first['fingers']} fingers, {first['noise'] * 1e9:.1f} nV/rtHz at 10 kHz for the two",
        f"mirror gm {load['gm'] * 1e6:.2f} uS at gm/ID {load['point'].gm_id:.2f} (overdrive 2 ID/gm {load['overdrive']:.2f} V), "
        f"{load['noise'] * 1e9:.1f} nV/rtHz at the input",
        f"pair and mirror {total * 1e9:.1f} nV/rtHz at 10 kHz against {budget['noise']['limit']} nV/rtHz",
        f"second stage gm {second['gm'] * 1e6:.2f} uS at gm/ID {second['point'].gm_id:.1f}",
        f"class-AB load gm {output['gm'] * 1e6:.2f} uS, gate {output['gate'] * 1e15:.0f} fF, Cb {output['cb'] * 1e12:.3f} pF "
        f"(coupling {output['coupling']:.2f}), Rb {output['rb'] / 1e6:.2f} Mohm wanted, {output['rb_drawn'] / 1e6:.2f} "
        f"Mohm drawn at {budget['corner']}",
        f"Cc {comp['cc'] * 1e12:.3f} pF, Rz {comp['rz'] / 1e3:.0f} kohm wanted, {comp['rz_drawn'] / 1e3:.0f} kohm drawn "
        f"at {budget['corner']}",
        f"C_F trim step {feedback['step'] * 100:.2f} % at code {feedback['code']}",
        *(f"trim code at {corner}: {code:.2f} exact" for corner, code in feedback["codes"].items()),
    ]
    return Seed(sizes, predicted, lines)


def to_toml(kit_name, tables):
    return render.sizes_text(f"Hand-equation seed of the headstage on {kit_name}. Generated by designs/headstage/hand.py "
                             f"from {kit_name}/budget.toml and the gm/ID tables; do not edit.", tables)


def main(argv=None):
    parser = argparse.ArgumentParser(description="hand-equation seed of the headstage")
    parser.add_argument("--kit", default="sky130A")
    parser.add_argument("--write", action="store_true", help="replace KIT/seed.toml")
    parser.add_argument("--sizes", action="store_true", help="replace KIT/sizes.toml as well")
    parser.add_argument("--explain", action="store_true", help="print the figures behind the sizes")
    args = parser.parse_args(argv)
    try:
        result = seed(args.kit)
    except (SeedError, gmid.TableError, kits.KitError) as error:
        print(f"hand.py: {error}")
        return 1
    if args.explain:
        print("\n".join(result.lines))
    text = to_toml(args.kit, result.sizes)
    targets = [DESIGN / args.kit / name for wanted, name in ((args.write, "seed.toml"), (args.sizes, "sizes.toml")) if wanted]
    try:
        sizing.check(result.sizes, args.kit, sizing.load_roles(sizing.roles_path(DESIGN)),
                     targets[0] if targets else f"the {args.kit} seed")
    except sizing.SizesError as error:
        print(f"hand.py: {error}")
        return 2
    except kits.KitError as error:
        print(f"hand.py: {error}")
        return 1
    for target in targets:
        target.write_text(text)
    if not (args.write or args.sizes or args.explain):
        print(text, end="")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
