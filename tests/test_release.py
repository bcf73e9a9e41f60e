"""The reset opens cleanly with the OTA offset at plus and minus three sigma (second review, case 1)."""

import os
import pathlib
import re

import pytest

from saunter import ngspice, render

ROOT = pathlib.Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "headstage"
KIT_MODELS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"

# sigma of the offset row after extraction (doc/headstage.md), times three
THREE_SIGMA = 3 * 1.61e-3


def shifted_netlist(folder, shift):
    """The rendered headstage with a source in series with the VCM-side gate of the pair."""
    text = render.render(DESIGN / "headstage.sp.j2", DESIGN / "sky130A" / "sizes.toml")
    text, count = re.subn(r"(?m)^(xmp2 x1 )VCM ", r"\1vcm_shifted ", text)
    assert count == 1
    text = text.replace(".ends headstage", f"vshift vcm_shifted VCM dc {shift!r}\n.ends headstage")
    path = folder / "headstage_shifted.spice"
    path.write_text(text)
    return path


@pytest.mark.parametrize("shift", [THREE_SIGMA, -THREE_SIGMA], ids=["plus", "minus"])
def test_reset_opens_without_walking(tmp_path, shift):
    netlist = shifted_netlist(tmp_path, shift)
    prepend = "\n".join([f".lib {KIT_MODELS} tt", ".temp 27", f'.include "{DESIGN / "sky130A" / "operating.sp"}"',
                         f'.include "{netlist}"'])
    figures = ngspice.run_deck(ROOT / "benches" / "headstage" / "cds.sp", prepend, tmp_path / "run",
                               expect=["residual_uv", "cd_s0"], init=["set ngbehavior=hsa"])
    # OUT holds VCM plus the offset after the reset, and does not walk over the next period
    assert abs(figures["cd_s0"] - 0.9 - shift) < 20e-3
    assert figures["residual_uv"] < 20.0
