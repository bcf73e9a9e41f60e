"""saunter's own runs against `signoff sim --schematic` on the committed headstage, at one corner."""

import collections
import concurrent.futures
import csv
import math
import pathlib
import shutil
import subprocess

import pytest

from saunter import evaluate, kits, spec, worst

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "headstage_sky130.toml"
DESIGN = ROOT / "designs" / "headstage"
SIZES = DESIGN / "sky130A" / "sizes.toml"
CORNER = "ss_hot"
# configuration of each kit
CONFIGS = {"sky130A": CONFIG, "ihp-sg13g2": ROOT / "signoff" / "headstage_sg13g2.toml"}

RELATIVE = 0.01
DECIBELS = 0.1
# Absolute tolerances where a relative one means nothing. Leakage at 27 C reads the bench's numerical
# floor (a few fA), not a current. cds_residual is a few uV of trnoise, which ngspice draws anew on
# every run whatever the seed, so we hold it to a tenth of its limit.
ABSOLUTE = {"leakage": 0.01, "cds_residual": 10.0}


def signoff_values(folder):
    values = collections.defaultdict(lambda: collections.defaultdict(list))
    tables = list(folder.rglob("values.csv"))
    assert tables, f"signoff sim wrote no values.csv under {folder}"
    for table in tables:
        with open(table, newline="") as handle:
            for line in csv.DictReader(handle):
                values[line["row"]][line["where"]].append(float(line["value"]))
    return values


def simulate(config, bench, corner, folder):
    # one core each, since the offset bench runs its mismatch samples at every corner
    done = subprocess.run(["signoff", "sim", "-j", "1", str(config), bench, "--corner", corner, "--schematic", "--out", str(folder)],
                          cwd=ROOT, capture_output=True, text=True)
    return bench, done


def compare(corner, folder, kit_name="sky130A"):
    """Every row's value at every place of one corner, from signoff sim and from saunter, and whether they agree."""
    config = CONFIGS[kit_name]
    table = spec.load(config)
    corners = [entry for entry in table.corners if entry.name == corner]

    # three ngspice processes at a time
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        done = list(pool.map(lambda bench: simulate(config, bench, corner, folder / "signoff" / bench), table.benches))
    theirs = {}
    for bench, result in done:
        assert "Traceback" not in result.stderr, result.stderr[-2000:]
        theirs.update(signoff_values(folder / "signoff" / bench))

    batch = evaluate.evaluate(table, kits.kit(kit_name), DESIGN, DESIGN / kit_name / "sizes.toml", [{}], folder / "saunter",
                              corners=[corner], samples=False, workers=3, progress=lambda line: None)
    assert not batch.outcomes[0].problems
    ours = batch.outcomes[0].figures

    lines = []
    for row in table.rows:
        if row.samples:
            continue
        for place in worst.expected(row, corners):
            mine = worst.nearest(row, ours.get(place, {}).get(row.figure.lower(), []))
            other = worst.nearest(row, theirs.get(row.name, {}).get(place, []))
            if not (math.isfinite(mine) and math.isfinite(other)):
                within = False
            elif row.unit == "dB":
                within = abs(mine - other) <= DECIBELS
            elif row.name in ABSOLUTE and "temp=85" not in place:
                within = abs(mine - other) <= ABSOLUTE[row.name]
            else:
                within = abs(mine - other) <= RELATIVE * abs(other)
            lines.append((row.name, place, mine, other, within))
    return lines


@pytest.mark.parametrize("kit_name", sorted(CONFIGS))
def test_saunter_agrees_with_signoff_sim(tmp_path, kit_name):
    assert shutil.which("signoff"), "signoff is not on PATH"
    lines = compare(CORNER, tmp_path, kit_name)
    table = spec.load(CONFIGS[kit_name])
    corners = [corner for corner in table.corners if corner.name == CORNER]
    assert len(lines) == sum(len(worst.expected(row, corners)) for row in table.rows if not row.samples)
    assert [line for line in lines if not line[4]] == []


def test_mismatch_samples_agree_with_signoff_sim(tmp_path):
    table = spec.load(CONFIG)
    row = table.row("offset_sigma")
    done = subprocess.run(["signoff", "sim", "-j", "3", str(CONFIG), "offset", "--corner", "tt", "--schematic", "--samples", str(row.samples),
                           "--out", str(tmp_path / "signoff")], cwd=ROOT, capture_output=True, text=True)
    theirs = signoff_values(tmp_path / "signoff")["offset_sigma"]
    assert list(theirs) == ["tt, sigma of 30 samples"], done.stdout[-2000:]

    corners = [corner for corner in table.corners if corner.name == "tt"]
    batch = evaluate.evaluate(table, kits.kit("sky130A"), DESIGN, SIZES, [{}], tmp_path / "saunter", benches=["offset"],
                              corners=["tt"], workers=3, progress=lambda line: None)
    assert not batch.outcomes[0].problems
    verdict = worst.reduce(row, batch.outcomes[0].figures, corners)
    assert verdict.samples == row.samples
    assert abs(verdict.worst - theirs["tt, sigma of 30 samples"][0]) <= RELATIVE * abs(verdict.worst)
