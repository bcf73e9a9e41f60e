"""Jinja2 template and sized variables to a SPICE netlist."""

import pathlib
import tomllib

import jinja2

from saunter import sizes as sizing

GENERATOR = "saunter.render"

# Left as written in every netlist: they choose devices and structure, not sizes.
FIXED_KEYS = {"model", "bits"}

# Widths and lengths stay literal in a parametric netlist. ngspice picks a different model bin when
# they are expressions: pfet_01v8_lvt at l = 1 um takes the bin from 1 um up for l=1.0 and the one
# below for l={1.0}, 0.5 % apart in current, and signoff's netlists are literal.
GEOMETRY_KEYS = {"w", "l"}

# The bench parameters behind [operating], with their scale
OPERATING = {"vcm": ("vcm", 1.0), "ibias_ua": ("ibias", 1e-6), "swing_low": ("swing_low", 1.0),
             "swing_high": ("swing_high", 1.0), "trim_code": ("trim_code", 1.0), "trim_step": ("trim_step", 1.0)}
OPERATING_PARAMETERS = {name for name, _ in OPERATING.values()}


class VariableError(ValueError):
    pass


class Symbol:
    """A design variable as an ngspice expression, so that alterparam can step it."""

    def __init__(self, expression):
        self.expression = expression

    def __str__(self):
        return "{" + self.expression + "}"

    @staticmethod
    def _text(other):
        return other.expression if isinstance(other, Symbol) else repr(other)

    def _join(self, operator, other, reflected=False):
        left, right = (self._text(other), self.expression) if reflected else (self.expression, self._text(other))
        return Symbol(f"({left} {operator} {right})")

    def __add__(self, other):
        return self._join("+", other)

    def __radd__(self, other):
        return self._join("+", other, True)

    def __sub__(self, other):
        return self._join("-", other)

    def __rsub__(self, other):
        return self._join("-", other, True)

    def __mul__(self, other):
        return self._join("*", other)

    def __rmul__(self, other):
        return self._join("*", other, True)

    def __truediv__(self, other):
        return self._join("/", other)

    def __rtruediv__(self, other):
        return self._join("/", other, True)


def number(value):
    """A computed value: four digits in a sized netlist, an expression in a parametric one."""
    if isinstance(value, Symbol):
        return str(value)
    return "%.4g" % value


def load_sizes(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def checked_sizes(template_path, sizes_path, candidate=None, roles=None):
    """The sizes file, held to the design's roles (or those given) and to the kit named by its folder, with a
    candidate put in."""
    template_path, sizes_path = pathlib.Path(template_path), pathlib.Path(sizes_path)
    roles = roles or design_roles(template_path)
    table = sizing.read(sizes_path)
    sizing.check(table, sizes_path.parent.name, roles, sizes_path)
    return checked_candidate(table, sizes_path, candidate, roles)


def design_roles(template_path):
    return sizing.load_roles(sizing.roles_path(pathlib.Path(template_path).parent))


def checked_candidate(table, sizes_path, candidate, roles):
    """A checked sizes table with a candidate put in, held to the same check."""
    if not candidate:
        return table
    table = with_candidate(table, candidate)
    sizing.check(table, pathlib.Path(sizes_path).parent.name, roles, f"{sizes_path} with {candidate}")
    return table


def variables(sizes):
    """Every design variable of a sizes table, as {"section.key": value}."""
    found = {}
    for section, table in sizes.items():
        if not isinstance(table, dict):
            continue
        for key, value in table.items():
            if key in FIXED_KEYS or isinstance(value, bool) or not isinstance(value, (int, float)):
                continue
            if section == "operating" and key not in OPERATING:
                continue
            found[f"{section}.{key}"] = value
    return found


def parameter(variable):
    """The .param name and scale of a design variable."""
    section, _, key = variable.partition(".")
    if section == "operating":
        if key not in OPERATING:
            raise VariableError(f"unknown operating variable {variable!r}")
        return OPERATING[key]
    return f"{section}_{key}", 1.0


def parameters(sizes, candidate=None, stepped_only=False):
    """The .param values for sizes with a candidate's variables put in. An unknown variable is refused.

    stepped_only leaves out the geometry, which a parametric netlist holds as numbers.
    """
    values = variables(with_candidate(sizes, candidate))
    if stepped_only:
        values = {variable: value for variable, value in values.items() if not geometry(variable)}
    result, sources = {}, {}
    for variable, value in values.items():
        name, scale = parameter(variable)
        if name in sources:
            raise VariableError(f"{sources[name]} and {variable} are both the parameter {name}")
        sources[name] = variable
        result[name] = float(value) * scale
    return result


def geometry(variable):
    return variable.rpartition(".")[2] in GEOMETRY_KEYS


def with_candidate(sizes, candidate):
    """A copy of sizes with a candidate's variables put in."""
    known = variables(sizes)
    unknown = sorted(set(candidate or {}) - set(known))
    if unknown:
        raise VariableError("not a design variable: " + ", ".join(unknown))
    sizes = {section: dict(table) if isinstance(table, dict) else table for section, table in sizes.items()}
    for variable, value in (candidate or {}).items():
        section, _, key = variable.partition(".")
        sizes[section][key] = value
    return sizes


def _symbolic(sizes):
    tables = {}
    for section, table in sizes.items():
        if section == "operating" or not isinstance(table, dict):
            tables[section] = table
            continue
        stepped = {variable for variable in variables({section: table}) if not geometry(variable)}
        tables[section] = {key: Symbol(f"{section}_{key}") if f"{section}.{key}" in stepped else value
                           for key, value in table.items()}
    return tables


def render(template_path, sizes_path, symbolic=False, candidate=None, roles=None):
    """The netlist, with a candidate's variables put in. symbolic gives every design variable but the
    geometry as {section_key}, for alterparam. roles, when given, stand in for the design's roles.json."""
    template_path, sizes_path = pathlib.Path(template_path), pathlib.Path(sizes_path)
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(template_path.parent),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    environment.filters["number"] = number
    sizes = checked_sizes(template_path, sizes_path, candidate, roles)
    title = f"Generated by {GENERATOR} from {template_path.name} and {sizes_path.parent.name}/{sizes_path.name}; do not edit."
    if symbolic:
        title = f"Parametric netlist generated by {GENERATOR} from {template_path.name}; do not edit."
        sizes = _symbolic(sizes)
    # the kit is the folder of the sizes, so a template can import that kit's device lines
    return environment.get_template(template_path.name).render(title=title, kit=sizes_path.parent.name, **sizes)


def operating(sizes_path):
    """The bench parameters of a sizes table's [operating] section, as an include for every bench."""
    sizes_path = pathlib.Path(sizes_path)
    table = load_sizes(sizes_path).get("operating")
    if not isinstance(table, dict):
        raise VariableError(f"{sizes_path} has no [operating] section")
    unknown = sorted(set(table) - set(OPERATING))
    if unknown:
        raise VariableError(f"{sizes_path}: unknown operating variable {', '.join(unknown)}")
    values = " ".join(f"{OPERATING[key][0]}={float(value) * OPERATING[key][1]:.6g}" for key, value in table.items())
    return (f"* Operating point of {sizes_path.parent.name}/{sizes_path.name}, generated by {GENERATOR}; do not edit.\n"
            f".param {values}\n")


def _toml_value(value):
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, float):
        return repr(round(value, 6))
    return str(value)


def sizes_text(header, tables):
    """A sizes table as TOML, under a comment line that says where it came from."""
    lines = [f"# {header}"]
    for name, table in tables.items():
        lines += ["", f"[{name}]"] + [f"{key} = {_toml_value(value)}" for key, value in table.items()]
    return "\n".join(lines) + "\n"


def render_design(design, kit_name, out=None, sizes="sizes.toml"):
    """The sized netlist, and beside it operating.sp, the include that gives the benches the operating point."""
    design = pathlib.Path(design)
    sizes = design / kit_name / sizes
    text = render(design / f"{design.name}.sp.j2", sizes)
    out = pathlib.Path(out) if out else design / kit_name / f"{design.name}.spice"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    (out.parent / "operating.sp").write_text(operating(sizes))
    return out
