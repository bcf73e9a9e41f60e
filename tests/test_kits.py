"""saunter.kits: model set-up per corner, checked against the decks signoff writes."""

import os
import pathlib
import re
import shutil
import subprocess
import tomllib
import types

import pytest

from saunter import kits, spec

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "kits"

# configuration, bench and locked limits of each kit
SETUPS = {
    "sky130A": ("signoff/headstage_sky130.toml", "op", "signoff/headstage_sky130.limits.toml"),
    "ihp-sg13g2": ("tests/cases/kits/sg13g2.toml", "drain", "signoff/headstage_sg13g2.limits.toml"),
}


def corner(**changes):
    fields = dict(name="probe", process="tt", vdd=1.8, temp=27, res="typ", cap="typ", hbt="typ")
    return types.SimpleNamespace(**(fields | changes))


def read_toml(path):
    with open(ROOT / path, "rb") as handle:
        return tomllib.load(handle)


def signoff_corners(kit_name):
    """The locked corners, and any the configuration adds."""
    config, _, limits = SETUPS[kit_name]
    found = list(spec.load(ROOT / limits).corners)
    found += [corner(**entry) for entry in read_toml(config).get("corner", [])]
    return found


CASES_RUN = [(kit_name, item.name, False) for kit_name in SETUPS for item in signoff_corners(kit_name)]
CASES_RUN += [(kit_name, "tt", True) for kit_name in SETUPS]


# names and refusals

def test_unknown_kit_is_refused():
    with pytest.raises(kits.UnknownKit, match=r"'nokit'.*sky130A, ihp-sg13g2"):
        kits.kit("nokit")


def test_existing_names_still_hold():
    sky = kits.kit("sky130A")
    assert (sky.name, sky.signoff_name, sky.supply, sky.config_suffix) == ("sky130A", "sky130", 1.8, "sky130")
    assert kits.kit("ihp-sg13g2").supply == 1.2


@pytest.mark.parametrize("kit_name", sorted(kits.KITS))
def test_process_the_kit_lacks_raises(kit_name):
    with pytest.raises(kits.KitError, match="no process 'hh'"):
        kits.kit(kit_name).model_lines(corner(process="hh"))


@pytest.mark.parametrize("kit_name, changes, message", [
    ("sky130A", {"res": "wcs", "cap": "wcs"}, "res is one of typ, low, high"),
    ("sky130A", {"res": "high"}, "moves res and cap together"),
    ("sky130A", {"hbt": "wcs"}, "hbt is one of typ,"),
    ("ihp-sg13g2", {"res": "high"}, "res is one of typ, bcs, wcs"),
])
def test_passive_corner_the_kit_lacks_raises(kit_name, changes, message):
    with pytest.raises(kits.KitError, match=message):
        kits.kit(kit_name).model_lines(corner(**changes))


def test_role_the_kit_lacks_raises():
    assert kits.kit("ihp-sg13g2").device("pmos_hv") == "sg13_hv_pmos"
    with pytest.raises(kits.KitError, match="pmos_hv"):
        kits.kit("sky130A").device("pmos_hv")


# missing and garbled kit files

@pytest.mark.parametrize("kit_name", sorted(kits.KITS))
def test_missing_kit_raises(kit_name, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "empty"))
    with pytest.raises(kits.KitError, match=re.escape(str(tmp_path / "empty" / kit_name))):
        kits.kit(kit_name).model_lines(corner())


def test_missing_compiled_models_raise(tmp_path):
    with pytest.raises(kits.KitError, match=r"no compiled models \(\*\.osdi\)"):
        kits.kit("ihp-sg13g2").spiceinit_lines(root=tmp_path)


def test_sky130_library_without_the_section_raises(tmp_path):
    library = tmp_path / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    library.parent.mkdir(parents=True)
    library.write_text(".lib ff\n.include continuous/models_fet.spice\n.endl ff\n")
    with pytest.raises(kits.KitError, match="no section tt"):
        kits.kit("sky130A").model_lines(corner(), root=tmp_path)
    with pytest.raises(kits.KitError, match="models_fet.spice not found"):
        kits.kit("sky130A").model_lines(corner(process="ff"), root=tmp_path)


def test_sg13g2_library_without_the_section_raises(tmp_path):
    folder = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    folder.mkdir(parents=True)
    (folder / "cornerMOSlv.lib").write_text(".LIB mos_tt_mismatch\n.ENDL mos_tt_mismatch\n")
    with pytest.raises(kits.KitError, match="no section mos_tt$"):
        kits.kit("ihp-sg13g2").model_lines(corner(), root=tmp_path)


# devices

def subcircuits(lines, folder=None):
    """Names of the subcircuits that the lines load, through every .include and .lib."""
    names = set()
    for line in lines:
        words = [word.strip("\"'") for word in line.split()]
        if len(words) < 2 or words[0].lower() not in (".include", ".lib"):
            continue
        path = pathlib.Path(folder or "/", words[1])
        text = path.read_text(errors="replace")
        if words[0].lower() == ".lib":
            text = re.search(rf"(?ims)^\.lib\s+{re.escape(words[2])}\s*$(.*?)^\.endl", text)[1]
        names |= {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}
        names |= subcircuits(text.split("\n"), path.parent)
    return names


@pytest.mark.parametrize("kit_name", sorted(kits.KITS))
def test_every_device_is_in_the_models(kit_name):
    kit = kits.kit(kit_name)
    loaded = subcircuits(kit.model_lines(corner()))
    assert [device for _, device in kit.devices if device.lower() not in loaded] == []


# against signoff

def run_signoff(config, bench, corner_name, out, samples=None):
    program = shutil.which("signoff")
    if program is None:
        pytest.fail("signoff is not on PATH, so the headers can't be compared")
    command = [program, "sim", config, bench, "--corner", corner_name, "--schematic", "--out", str(out)]
    if samples:
        command += ["--samples", str(samples)]
    done = subprocess.run(command, cwd=ROOT, env=os.environ | {"OMP_NUM_THREADS": "1"},
                          capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, f"{' '.join(command)} exited {done.returncode}:\n{done.stdout}{done.stderr}"
    return done


@pytest.mark.parametrize("kit_name, corner_name, mismatch", CASES_RUN,
                         ids=[f"{kit_name}-{name}{'-mismatch' * mismatch}" for kit_name, name, mismatch in CASES_RUN])
def test_header_is_the_one_signoff_writes(kit_name, corner_name, mismatch, tmp_path):
    kit = kits.kit(kit_name)
    config, bench, _ = SETUPS[kit_name]
    options = read_toml(config).get("spice", {}).get("options", "")
    chosen = next(item for item in signoff_corners(kit_name) if item.name == corner_name)
    done = run_signoff(config, bench, corner_name, tmp_path / "signoff", samples=2 if mismatch else None)

    # Without mismatch rows, --samples runs only the samples.
    decks = sorted((tmp_path / "signoff").rglob("run.sp"))
    samples = [deck for deck in decks if "_sample_" in deck.parent.name]
    assert len(samples) == (2 if mismatch else 0) and decks, f"decks written: {decks}\n{done.stdout}"
    if mismatch:
        decks = samples

    for deck in decks:
        lines = [line.rstrip() for line in deck.read_text().split("\n")]
        option = next(number for number, line in enumerate(lines) if line.startswith(".option "))
        seed = int(re.match(r"\.option seed=(\d+)", lines[option])[1]) if mismatch else None
        assert kit.model_lines(chosen, mismatch=mismatch) == lines[1:option], deck
        assert kits.header(kit, chosen, options, seed=seed).split("\n")[:-1] == lines[1:option + 2], deck

    spiceinits = list((tmp_path / "signoff").rglob(".spiceinit"))
    assert len(spiceinits) == 1, spiceinits
    theirs = spiceinits[0].read_text().split("\n")
    ours = kit.spiceinit_lines()
    assert [line for line in ours if line not in theirs] == []
    assert [line for line in theirs if line and line not in ours and "sourcepath" not in line] == []
