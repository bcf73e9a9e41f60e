"""The kits saunter knows, and the names signoff gives them."""

import dataclasses


@dataclasses.dataclass(frozen=True)
class Kit:
    name: str
    signoff_name: str
    supply: float
    config_suffix: str


KITS = {
    "sky130A": Kit("sky130A", "sky130", 1.8, "sky130"),
    "ihp-sg13g2": Kit("ihp-sg13g2", "ihp-sg13g2", 1.2, "sg13g2"),
}


class UnknownKit(ValueError):
    pass


def kit(name):
    try:
        return KITS[name]
    except KeyError:
        known = ", ".join(KITS)
        raise UnknownKit(f"unknown kit {name!r}: saunter knows {known}") from None
