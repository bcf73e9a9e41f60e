"""The kits saunter knows, their devices, and the model set-up that signoff writes for each corner."""

import dataclasses
import os
import pathlib
import re

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
BASE_INIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10")


class KitError(ValueError):
    pass


class UnknownKit(KitError):
    pass


def pdk_root():
    return pathlib.Path(os.environ.get("PDK_ROOT") or "/opt/pdk")


def _number(value):
    value = float(value)
    return str(int(value)) if value.is_integer() else repr(value)


def _read(path, what):
    try:
        return pathlib.Path(path).read_text(errors="replace")
    except OSError as error:
        raise KitError(f"{what} {path} can't be read: {error.strerror or error}") from None


@dataclasses.dataclass(frozen=True)
class Kit:
    name: str
    signoff_name: str
    supply: float
    config_suffix: str
    devices: tuple = ()
    passives: tuple = ()

    def device(self, role):
        for known, device in self.devices:
            if known == role:
                return device
        roles = ", ".join(known for known, _ in self.devices)
        raise KitError(f"{self.name} has no device for the role {role!r}: it has {roles}")

    def folder(self, root=None):
        return pathlib.Path(root or pdk_root()) / self.name

    def check(self, corner):
        """The corner's (process, res, cap, hbt), or KitError for a part this kit does not have."""
        name = getattr(corner, "name", "?")
        process = getattr(corner, "process", None)
        if process not in PROCESSES:
            raise KitError(f"corner {name}: {self.name} has no process {process!r}, only {', '.join(PROCESSES)}")
        choices = dict(self.passives)
        parts = []
        for part in ("res", "cap", "hbt"):
            value = getattr(corner, part, "typ")
            allowed = ("typ", *choices.get(part, ()))
            if value not in allowed:
                raise KitError(f"corner {name}: on {self.name} {part} is one of {', '.join(allowed)}, not {value!r}")
            parts.append(value)
        return (process, *parts)


# model lines per kit family

@dataclasses.dataclass(frozen=True)
class Sky130(Kit):

    def model_lines(self, corner, mismatch=False, root=None):
        process, res, cap, _ = self.check(corner)
        if (res == "typ") != (cap == "typ"):
            raise KitError(f"corner {getattr(corner, 'name', '?')}: {self.name} moves res and cap together, so give both as low or high")

        library = self.folder(root) / "libs.tech" / "combined" / "sky130.lib.spice"
        lines = list(_section(library, process + "_mm" * bool(mismatch)))

        # The library pairs its passive corners with typical transistors only, so we swap them in as signoff does.
        if res != "typ":
            text = "\n".join(lines)
            if "res_nom" not in text:
                raise KitError(f"{library}: section {process} names no passive corner to replace")
            text = text.replace("res_nom", f"res_{res}").replace("cap_nom", f"cap_{cap}")
            text = text.replace("res_typical__cap_typical", f"res_{res}__cap_{cap}")
            lines = text.split("\n")

        for line in lines:
            if line.startswith(".include "):
                path = pathlib.Path(line.split(maxsplit=1)[1])
                if not path.is_file():
                    raise KitError(f"{self.name}: model file {path} not found for corner {getattr(corner, 'name', '?')}")
        return lines

    def spiceinit_lines(self, root=None):
        return [*BASE_INIT, "set ngbehavior=hsa"]


@dataclasses.dataclass(frozen=True)
class Sg13g2(Kit):

    def model_lines(self, corner, mismatch=False, root=None):
        process, res, cap, hbt = self.check(corner)
        folder = self.folder(root) / "libs.tech" / "ngspice" / "models"
        end = "_mismatch" if mismatch else ""
        # The diode library has only tt, ss and ff, and no mismatch sections.
        sections = {"MOSlv": f"mos_{process}{end}", "MOShv": f"mos_{process}{end}", "RES": f"res_{res}{end}",
                    "CAP": f"cap_{cap}{end}", "HBT": f"hbt_{hbt}{end}",
                    "DIO": f"dio_{process if process in ('ss', 'ff') else 'tt'}"}

        lines = []
        for file, section in sections.items():
            path = folder / f"corner{file}.lib"
            if not re.search(rf"(?im)^\.lib\s+{re.escape(section)}\s*$", _read(path, "model library")):
                raise KitError(f"{path} has no section {section}")
            lines.append(f".lib {path} {section}")
        bondpad = folder / "sg13g2_bondpad.lib"
        if not bondpad.is_file():
            raise KitError(f"{self.name}: model file {bondpad} not found")
        return lines + [f".include {bondpad}"]

    def spiceinit_lines(self, root=None):
        # PSP and the r3 resistor are compiled Verilog-A, loaded at start-up.
        folder = self.folder(root) / "libs.tech" / "ngspice" / "osdi"
        compiled = sorted(folder.glob("*.osdi"))
        if not compiled:
            raise KitError(f"{self.name}: no compiled models (*.osdi) in {folder}")
        return [*BASE_INIT, *(f"osdi {path}" for path in compiled)]


def _section(library, name):
    """A section of a model library, with its own .lib calls written out and whole paths."""
    text = _read(library, "model library")
    found = re.search(rf"(?ms)^\.lib {re.escape(name)}[ \t]*$(.*?)^\.endl", text)
    if not found:
        raise KitError(f"{library} has no section {name}")
    for line in found[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(library.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {library.parent / words[1]}"
        elif line.startswith("."):
            yield line


def header(kit, corner, options="", seed=None, root=None, temperature=None):
    """Models, seed, options and temperature as signoff begins a run.

    A seed draws one mismatch sample. Without one the models are nominal and the seed is 1.
    temperature, when given, is written in place of the corner's, such as a parameter in braces.
    """
    lines = kit.model_lines(corner, mismatch=seed is not None, root=root)
    option = " ".join(part for part in (f"seed={seed or 1}", options.strip()) if part)
    lines += [f".option {option}", f".temp {temperature or _number(corner.temp)}"]
    return "\n".join(lines) + "\n"


KITS = {
    "sky130A": Sky130("sky130A", "sky130", 1.8, "sky130",
                      devices=(("nmos", "sky130_fd_pr__nfet_01v8"), ("pmos", "sky130_fd_pr__pfet_01v8"),
                               ("pmos_lvt", "sky130_fd_pr__pfet_01v8_lvt"), ("nmos_hv", "sky130_fd_pr__nfet_g5v0d10v5"),
                               ("mim_cap", "sky130_fd_pr__cap_mim_m3_1"), ("resistor", "sky130_fd_pr__res_xhigh_po")),
                      passives=(("res", ("low", "high")), ("cap", ("low", "high")))),
    "ihp-sg13g2": Sg13g2("ihp-sg13g2", "ihp-sg13g2", 1.2, "sg13g2",
                         devices=(("nmos", "sg13_lv_nmos"), ("pmos", "sg13_lv_pmos"), ("nmos_hv", "sg13_hv_nmos"),
                                  ("pmos_hv", "sg13_hv_pmos"), ("mim_cap", "cap_cmim"), ("resistor", "rhigh")),
                         passives=(("res", ("bcs", "wcs")), ("cap", ("bcs", "wcs")), ("hbt", ("bcs", "wcs")))),
}


def kit(name):
    try:
        return KITS[name]
    except KeyError:
        known = ", ".join(KITS)
        raise UnknownKit(f"unknown kit {name!r}: saunter knows {known}") from None
