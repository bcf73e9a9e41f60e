"""The kits saunter knows, their devices, and the model set-up that signoff writes for each corner."""

import dataclasses
import functools
import json
import os
import pathlib
import re

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
BASE_INIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10")


class KitError(ValueError):
    pass


class UnknownKit(KitError):
    pass


class UnknownDevice(KitError):
    pass


class UndrawnSize(KitError):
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
class Least:
    """The smallest width and length in um that the kit's own device generator draws."""
    w: float
    l: float
    source: str


@dataclasses.dataclass(frozen=True)
class Kit:
    name: str
    signoff_name: str
    supply: float
    config_suffix: str
    devices: tuple = ()
    passives: tuple = ()
    grid: float = 0.005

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

    def generators(self, root=None):
        return _magic_generators(self.folder(root) / "libs.tech" / "magic" / f"{self.name}.tcl")

    def device_class(self, model, root=None):
        """nfet, pfet, resistor or capacitor; KitError for a model the kit's Magic generators do not draw."""
        name = model.removeprefix("sky130_fd_pr__") if isinstance(model, str) else ""
        kind = next((kind for prefix, kind in SKY130_CLASSES if name.startswith(prefix)), None)
        generators = self.generators(root)
        if kind is None or not model.startswith("sky130_fd_pr__") or not (
                model in generators or any(own.startswith(model + "_") for own in generators)):
            raise UnknownDevice(f"{model} is no transistor, resistor or MIM capacitor that {self.name} draws")
        return kind

    def least(self, model, w, root=None):
        """Least sizes of a model. A resistor with one generator a width takes that width's."""
        generators = self.generators(root)
        generator = model if model in generators else f"{model}_{w:.2f}".replace(".", "p")
        if generator not in generators:
            widths = sorted(float(own[len(model) + 1:].replace("p", ".")) for own in generators
                            if own.startswith(model + "_") and re.fullmatch(r"\d+p\d+", own[len(model) + 1:]))
            raise UndrawnSize(f"the kit draws {model} only at {', '.join(f'{width:g}' for width in widths)} um")
        wmin, lmin = generators[generator]
        return Least(wmin, lmin, f"Magic's {generator} generator")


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

    def device_class(self, model, root=None):
        if model not in SG13G2_PCELLS:
            raise UnknownDevice(f"{model} is no transistor, resistor or MIM capacitor with a PCell of {self.name}")
        return SG13G2_PCELLS[model][1]

    def least(self, model, w, root=None):
        self.device_class(model)
        pcell = SG13G2_PCELLS[model][0]
        path = self.folder(root) / "libs.tech" / "klayout" / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"
        params = _tech_params(path)
        try:
            found = [params[f"{pcell}_min{side}"] if f"{pcell}_min{side}" in params else params[f"{pcell}_minLW"]
                     for side in "WL"]
            wmin, lmin = (_micrometres(value) for value in found)
        except (KeyError, ValueError) as error:
            raise KitError(f"{path} gives no least size of the {pcell} PCell: {error}") from None
        return Least(wmin, lmin, f"the kit's {pcell} PCell")

    def spiceinit_lines(self, root=None):
        # PSP and the r3 resistor are compiled Verilog-A, loaded at start-up.
        folder = self.folder(root) / "libs.tech" / "ngspice" / "osdi"
        compiled = sorted(folder.glob("*.osdi"))
        if not compiled:
            raise KitError(f"{self.name}: no compiled models (*.osdi) in {folder}")
        return [*BASE_INIT, *(f"osdi {path}" for path in compiled)]


# devices the headstage's roles can take

SKY130_CLASSES = (("nfet_", "nfet"), ("pfet_", "pfet"), ("res_", "resistor"), ("cap_mim_", "capacitor"))

# model: (PCell, class)
SG13G2_PCELLS = {
    "sg13_lv_nmos": ("nmos", "nfet"),
    "sg13_lv_pmos": ("pmos", "pfet"),
    "sg13_hv_nmos": ("nmosHV", "nfet"),
    "sg13_hv_pmos": ("pmosHV", "pfet"),
    "rhigh": ("rhigh", "resistor"),
    "rppd": ("rppd", "resistor"),
    "rsil": ("rsil", "resistor"),
    "cap_cmim": ("cmim", "capacitor"),
}


@functools.lru_cache(maxsize=None)
def _magic_generators(path):
    """{generator: (wmin, lmin)} of every device generator in the kit's Magic Tcl with both."""
    text = _read(path, "Magic device generators")
    found = {}
    for name, body in re.findall(r"(?ms)^proc sky130::(sky130_fd_pr__\w+)_defaults \{\} \{\s*return \{(.*?)\}\s*$", text):
        words = body.replace("\\", " ").split()
        values = dict(zip(words[::2], words[1::2]))
        try:
            found[name] = (float(values["wmin"]), float(values["lmin"]))
        except (KeyError, ValueError):
            continue
    if not found:
        raise KitError(f"{path}: no device generator with wmin and lmin")
    return found


@functools.lru_cache(maxsize=None)
def _tech_params(path):
    try:
        params = json.loads(_read(path, "PCell technology file"))["techParams"]
    except (ValueError, KeyError, TypeError) as error:
        raise KitError(f"{path} is not the kit's PCell technology file: {error}") from None
    if not isinstance(params, dict):
        raise KitError(f"{path}: techParams is not a table")
    return params


def _micrometres(text):
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3}
    match = re.fullmatch(r"([0-9.]+(?:[eE][-+]?\d+)?)([unm])", str(text).strip())
    if not match:
        raise ValueError(f"{text!r} is not a length")
    return float(match[1]) * scale[match[2]]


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
