"""The committed LEF abstracts of the headstage, read by a small strict reader."""

import re
from dataclasses import dataclass, field
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "lef"
PORTS = ["VDD", "VSS", "IN", "VCM", "OUT", "FB", "RST", "RSTB", "IBIAS", "TRIM[3]", "TRIM[2]", "TRIM[1]", "TRIM[0]"]
METALS = {
    "sky130A": {"li1", "met1", "met2", "met3", "met4", "met5"},
    "ihp-sg13g2": {"Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"},
}
SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}


class LefError(Exception):
    pass


@dataclass
class Pin:
    name: str
    direction: str = ""
    use: str = ""
    shapes: dict = field(default_factory=dict)


@dataclass
class Macro:
    name: str
    kind: str = ""
    size: tuple = ()
    pins: dict = field(default_factory=dict)
    obstructions: dict | None = None


def read_lef(path):
    """{name: Macro}. Every line must be one the reader knows, and every block must end."""
    path = Path(path)
    if not path.is_file():
        raise LefError(f"{path} is missing")
    macros, macro, pin, shapes, layer = {}, None, None, None, None
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        head, rest = words[0], words[1:]
        if rest[-1:] == [";"]:
            rest = rest[:-1]
        elif head not in ("MACRO", "PIN", "PORT", "OBS", "END"):
            raise LefError(f"{path.name}:{number}: no ';' ends '{line.strip()}'")
        try:
            if shapes is not None:
                if head == "LAYER":
                    layer = rest[0]
                elif head == "RECT" and len(rest) == 4 and layer:
                    shapes.setdefault(layer, []).append(tuple(map(float, rest)))
                elif head == "END" and not rest:
                    shapes, layer = None, None
                else:
                    raise ValueError("not a shape")
            elif head == "MACRO":
                macro = macros[rest[0]] = Macro(rest[0])
            elif macro is None:
                if head not in ("VERSION", "NOWIREEXTENSIONATPIN", "DIVIDERCHAR", "BUSBITCHARS") and words != ["END", "LIBRARY"]:
                    raise ValueError("outside a MACRO")
            elif head == "PIN" and pin is None:
                if rest[0] in macro.pins:
                    raise ValueError("a second PIN of this name")
                pin = macro.pins[rest[0]] = Pin(rest[0])
            elif head == "PORT" and pin:
                shapes = pin.shapes
            elif head == "OBS" and pin is None:
                shapes = macro.obstructions = {}
            elif head == "END":
                if rest != [pin.name if pin else macro.name]:
                    raise ValueError("ends another block")
                if pin:
                    pin = None
                else:
                    macro = None
            elif pin:
                if head in ("DIRECTION", "USE"):
                    setattr(pin, head.lower(), rest[0])
                elif not head.startswith("ANTENNA"):
                    raise ValueError("unknown in a PIN")
            elif head == "CLASS":
                macro.kind = " ".join(rest)
            elif head == "SIZE" and len(rest) == 3 and rest[1] == "BY":
                macro.size = (float(rest[0]), float(rest[2]))
            elif head not in ("FOREIGN", "ORIGIN", "SYMMETRY"):
                raise ValueError("unknown in a MACRO")
        except (ValueError, IndexError) as error:
            raise LefError(f"{path.name}:{number}: '{line.strip()}' ({error})") from None
    if macro or pin or shapes is not None:
        raise LefError(f"{path.name} is cut off")
    return macros


def faults(path, kit, name="headstage"):
    """What keeps the file from being the headstage's abstract on the kit, or [] for none."""
    macro = read_lef(path).get(name)
    if macro is None:
        return [f"no MACRO {name}"]
    found = []
    if macro.kind != "BLOCK":
        found.append(f"CLASS {macro.kind or '(none)'}")
    if not macro.size or min(macro.size) <= 0:
        found.append("no SIZE")
    if list(macro.pins) != PORTS:
        found.append(f"PINs {list(macro.pins)} are not the ports {PORTS}")
    for pin in macro.pins.values():
        if not pin.direction:
            found.append(f"PIN {pin.name} has no DIRECTION")
        if pin.use not in ([SUPPLIES[pin.name]] if pin.name in SUPPLIES else ["SIGNAL", "ANALOG"]):
            found.append(f"PIN {pin.name} has USE {pin.use or '(none)'}")
        if not METALS[kit] & set(pin.shapes):
            found.append(f"PIN {pin.name} has no shape on metal")
    if not macro.obstructions or not METALS[kit] & set(macro.obstructions):
        found.append("no metal under OBS")
    return found


def committed(kit):
    return ROOT / "views" / "headstage" / kit / "headstage.lef"


# committed views

@pytest.mark.parametrize("kit", sorted(METALS))
def test_committed_view_is_the_headstage(kit):
    assert faults(committed(kit), kit) == []
    macro = read_lef(committed(kit))["headstage"]
    assert macro.pins["VDD"].use == "POWER" and macro.pins["VSS"].use == "GROUND"
    assert macro.pins["OUT"].direction == "OUTPUT"


def test_sizes_of_the_views():
    assert read_lef(committed("sky130A"))["headstage"].size == (63.32, 320.87)
    assert read_lef(committed("ihp-sg13g2"))["headstage"].size == (85.04, 350.32)


# edited copies

@pytest.mark.parametrize("kit", sorted(METALS))
@pytest.mark.parametrize("edit, says", [
    (lambda text: re.sub(r"(?s)  PIN RSTB\n.*?  END RSTB\n", "", text), "are not the ports"),
    (lambda text: text.replace("PIN TRIM[0]", "PIN TRIM0").replace("END TRIM[0]", "END TRIM0"), "are not the ports"),
    (lambda text: re.sub(r"(?s)  PIN IBIAS\n(.*?)  END IBIAS\n", r"\g<0>  PIN IBIAS\n\1  END IBIAS\n", text), "a second PIN"),
    (lambda text: text.replace("USE GROUND", "USE SIGNAL"), "PIN VSS has USE SIGNAL"),
    (lambda text: re.sub(r"(?s)  OBS\n.*?  END\n", "", text), "no metal under OBS"),
])
def test_edited_copy_is_refused(kit, edit, says, tmp_path):
    copy = tmp_path / "headstage.lef"
    copy.write_text(edit(committed(kit).read_text()))
    try:
        found = faults(copy, kit)
    except LefError as error:
        found = [str(error)]
    assert any(says in fault for fault in found), found


# unreadable files

def test_missing_file_fails(tmp_path):
    with pytest.raises(LefError, match="missing"):
        read_lef(tmp_path / "headstage.lef")


@pytest.mark.parametrize("case, says", [
    ("cut_off.lef", "cut off"),
    ("bad_rect.lef", "RECT"),
    ("no_semicolon.lef", "no ';'"),
    ("stray_end.lef", "ends another block"),
])
def test_garbled_file_fails(case, says):
    with pytest.raises(LefError, match=re.escape(says)):
        read_lef(CASES / case)


def test_other_macro_is_no_headstage():
    assert faults(CASES / "other_macro.lef", "sky130A") == ["no MACRO headstage"]
