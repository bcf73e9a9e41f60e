"""Hand sizing of the SKY130 headstage from the current and noise budget at ss and 85 C.

Run as `python3 designs/headstage/hand.py` to print sizes.toml, or with --write to replace
designs/headstage/sky130A/sizes.toml. The device constants below are read off ngspice operating
points of the kit devices at ss and 85 C (noise bench of this design, sky130A combined models).
"""

import argparse
import math
import pathlib

BOLTZMANN = 1.380649e-23
KELVIN = 273.15 + 85
THERMAL_VOLTAGE = BOLTZMANN * KELVIN / 1.602176634e-19

# budget, uA
REFERENCE = 0.25
TAIL = 2.75
STAGE2 = 0.75

# noise budget at 10 kHz, nV/rtHz
NOISE_LIMIT = 60.0
PAIR_THERMAL = 32.0

# device constants at ss 85 C
SLOPE_FACTOR = 1.3
GAMMA_WEAK = SLOPE_FACTOR / 2
PAIR_SPECIFIC_CURRENT = 21e-9      # pfet_01v8_lvt, 2 n mu Cox UT^2 per square
MIRROR_KPRIME = 140e-6             # nfet_01v8 at L = 20 um, A/V^2
STAGE2_GM_OVER_ID = 15.7           # nfet_g5v0d10v5 16/1 um at 0.75 uA
MIM_DENSITY = 2e-15                # F/um^2, cap_mim_m3_1
MIM_GROWTH = 0.15                  # um added to w and l by the model
XHIGH_SHEET = 2000.0               # ohm/square, res_xhigh_po

# loads
RESET_LOAD = 3.5e-12               # 1 pF + 2 pF + pair gate, reset closed
GBW_TARGET = 2e6

C_F = 0.6e-12
CF_UNITS = 4
# IN to FB wiring, and IN to plate wiring per trim unit, of the extracted layout with the trim
CF_WIRING = 25e-15
TRIM_WIRING = 1.0e-15

# cap_mim_m3_1 of the kit's model at the sign-off corners: F/um^2, and um added to w and l
MIM_CORNERS = {"tt": (2.00e-15, 0.150), "ss_hot": (2.23e-15, 0.245), "ff_cold": (1.78e-15, 0.055)}
TRIM_BITS = 4
TRIM_SPARE = 1.5                   # codes kept free at each end of the range, by hand
CC_UNIT = 10.0
RZ_WIDTH = 0.35
MIRROR_L = 20.0                    # longest nfet_01v8 bin
MIRROR_GM_SHARE = 0.22             # gm3 / gm1

FINGER = {"bias": 2.0, "pair": 8.0, "stage2": 8.0, "switch": 0.42}
GRID = 0.01


def pair():
    side = TAIL / 2 * 1e-6
    gm = 8 * BOLTZMANN * KELVIN * GAMMA_WEAK / (PAIR_THERMAL * 1e-9) ** 2
    gm_over_id = gm / side
    # EKV: gm/ID = 2 / (n UT (1 + sqrt(1 + 4 IC)))
    root = 2 / (SLOPE_FACTOR * THERMAL_VOLTAGE * gm_over_id) - 1
    inversion = (root ** 2 - 1) / 4
    length = 1.0
    width = side / (inversion * PAIR_SPECIFIC_CURRENT) * length
    # two rows of ABBA groups, so a multiple of four fingers a side
    fingers = max(4, round(width / FINGER["pair"] / 4) * 4)
    return {"gm": gm, "gm_over_id": gm_over_id, "inversion": inversion,
            "sizes": {"model": "sky130_fd_pr__pfet_01v8_lvt", "w": FINGER["pair"], "l": length, "fingers": fingers}}


def mirror(gm_pair):
    current = TAIL / 2 * 1e-6
    gm = MIRROR_GM_SHARE * gm_pair
    overdrive = 2 * current / gm
    width = 2 * current / (MIRROR_KPRIME * overdrive ** 2) * MIRROR_L
    return {"gm": gm, "overdrive": overdrive,
            "sizes": {"model": "sky130_fd_pr__nfet_01v8", "w": round(width * 2) / 2, "l": MIRROR_L, "fingers": 1}}


def compensation(gm_pair):
    gm_stage2 = STAGE2_GM_OVER_ID * STAGE2 * 1e-6
    unit = MIM_DENSITY * (CC_UNIT + MIM_GROWTH) ** 2
    units = math.ceil(gm_pair / (2 * math.pi * GBW_TARGET) / unit)
    cc = units * unit
    # zero a third above the second pole at ss, so it stays near it at ff where gm6 rises
    resistance = 0.75 * (1 + RESET_LOAD / cc) / gm_stage2
    length = round(resistance / XHIGH_SHEET * RZ_WIDTH)
    return {"cc": cc, "rz": resistance, "gm_stage2": gm_stage2,
            "cc_sizes": {"model": "sky130_fd_pr__cap_mim_m3_1", "w": CC_UNIT, "l": CC_UNIT, "units": units},
            "rz_sizes": {"model": "sky130_fd_pr__res_xhigh_po", "w": RZ_WIDTH, "l": float(length)}}


def mim(side, corner="tt", units=1):
    density, growth = MIM_CORNERS[corner]
    return units * density * (side + growth) ** 2


def trim_codes(fixed_side, unit_side):
    """Exact trim code at each corner that brings the integrating capacitance to C_F."""
    wanted = C_F - CF_WIRING
    return {corner: (wanted - mim(fixed_side, corner, CF_UNITS)) / (mim(unit_side, corner) + TRIM_WIRING)
            for corner in MIM_CORNERS}


def balanced_fixed_side(unit_side):
    # the same number of spare codes below the ss_hot code and above the ff_cold one
    top = 2 ** TRIM_BITS - 1
    low, high = 1.0, 20.0
    for _ in range(60):
        middle = (low + high) / 2
        codes = trim_codes(middle, unit_side)
        if codes["ss_hot"] > top - codes["ff_cold"]:
            low = middle
        else:
            high = middle
    return round(middle / GRID) * GRID


def feedback_capacitor():
    # the smallest trim unit that leaves TRIM_SPARE codes at both ends
    top = 2 ** TRIM_BITS - 1
    unit_side = 2.0
    while True:
        fixed_side = balanced_fixed_side(unit_side)
        codes = trim_codes(fixed_side, unit_side)
        if codes["ss_hot"] >= TRIM_SPARE and codes["ff_cold"] <= top - TRIM_SPARE:
            break
        unit_side = round(unit_side + 0.05, 2)
    code = round(codes["tt"])
    step = mim(unit_side) + TRIM_WIRING
    nominal = mim(fixed_side, units=CF_UNITS) + code * step + CF_WIRING
    return {"codes": codes, "code": code, "step": step / nominal,
            "fixed": {"model": "sky130_fd_pr__cap_mim_m3_1", "w": fixed_side, "l": fixed_side, "units": CF_UNITS},
            "trim": {"model": "sky130_fd_pr__cap_mim_m3_1", "w": unit_side, "l": unit_side, "bits": TRIM_BITS}}


def sizes():
    first = pair()
    load = mirror(first["gm"])
    comp = compensation(first["gm"])
    feedback = feedback_capacitor()
    bias_unit = {"model": "sky130_fd_pr__pfet_01v8", "w": FINGER["bias"], "l": 4.0}
    switch = {"w": FINGER["switch"], "l": 0.15, "fingers": 1}
    return {
        "operating": {"vcm": 0.9, "ibias_ua": REFERENCE, "swing_low": 0.2, "swing_high": 1.6,
                      "trim_code": feedback["code"], "trim_step": round(feedback["step"], 5)},
        "bias": bias_unit | {"fingers": 1},
        "tail": bias_unit | {"fingers": round(TAIL / REFERENCE)},
        "pair": first["sizes"],
        "mirror": load["sizes"],
        "stage2": {"model": "sky130_fd_pr__nfet_g5v0d10v5", "w": FINGER["stage2"], "l": 1.0, "fingers": 2},
        "load2": bias_unit | {"fingers": round(STAGE2 / REFERENCE)},
        "switch": {"model": "sky130_fd_pr__nfet_01v8"} | switch,
        "switch_p": {"model": "sky130_fd_pr__pfet_01v8"} | switch,
        "trim_n": {"model": "sky130_fd_pr__nfet_01v8"} | switch,
        "trim_p": {"model": "sky130_fd_pr__pfet_01v8"} | switch,
        "rz": comp["rz_sizes"],
        "cc": comp["cc_sizes"],
        "cf": feedback["fixed"],
        "trim": feedback["trim"],
    }


def _value(value):
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, float):
        return repr(round(value, 6))
    return str(value)


def to_toml(tables):
    lines = ["# Hand-sized headstage on sky130A. Generated by designs/headstage/hand.py; do not edit."]
    for name, table in tables.items():
        lines += ["", f"[{name}]"] + [f"{key} = {_value(value)}" for key, value in table.items()]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="hand sizing of the SKY130 headstage")
    parser.add_argument("--write", action="store_true", help="replace sky130A/sizes.toml")
    parser.add_argument("--explain", action="store_true", help="print the intermediate figures")
    args = parser.parse_args()
    if args.explain:
        first = pair()
        load = mirror(first["gm"])
        comp = compensation(first["gm"])
        print(f"pair gm {first['gm'] * 1e6:.1f} uS, gm/ID {first['gm_over_id']:.1f}, IC {first['inversion']:.2f}")
        print(f"mirror gm {load['gm'] * 1e6:.2f} uS, overdrive {load['overdrive']:.2f} V")
        print(f"Cc {comp['cc'] * 1e12:.2f} pF, Rz {comp['rz'] / 1e3:.0f} kohm, gm6 {comp['gm_stage2'] * 1e6:.1f} uS")
        feedback = feedback_capacitor()
        unit = feedback["trim"]["w"]
        print(f"C_F fixed {mim(feedback['fixed']['w'], units=CF_UNITS) * 1e15:.1f} fF, trim unit {mim(unit) * 1e15:.2f} fF, "
              f"step {feedback['step'] * 100:.2f} % at code {feedback['code']}")
        for corner, code in feedback["codes"].items():
            print(f"trim code at {corner}: {code:.2f} exact, {round(code)} chosen, unit {mim(unit, corner) * 1e15:.2f} fF")
    text = to_toml(sizes())
    if args.write:
        (pathlib.Path(__file__).parent / "sky130A" / "sizes.toml").write_text(text)
    else:
        print(text, end="")


if __name__ == "__main__":
    main()
