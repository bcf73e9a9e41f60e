"""Input-referred noise of each device from the log of a noise bench run."""

import argparse
import collections
import math
import pathlib
import re
import sys

# the named parts of a device's noise, which its total already holds
PART = re.compile(r"_(flicker|ib[ds]|idid\w*|ig\w+|r\w+)$")


class LogError(ValueError):
    pass


def contributions(text):
    """{frequency: (input total, {device: input-referred density})} from each "noise contributions" block."""
    found = {}
    for block in re.split(r"(?m)^noise contributions at ", text)[1:]:
        values = dict(re.findall(r"(?m)^(\S+) = (\S+)$", block))
        try:
            frequency = float(values["frequency"])
            total = float(values["inoise_spectrum"])
            gain = float(values["onoise_spectrum"]) / total
        except (KeyError, ValueError, ZeroDivisionError) as error:
            raise LogError(f"a noise block without a readable frequency, input and output total ({error})") from None
        devices = collections.defaultdict(float)
        names = [name for name in values if name.startswith(("onoise_", "onoise.")) and name != "onoise_spectrum"]
        for name in names:
            # A device's total ends in its model's name, and its parts add to that name: a suffix
            # on SG13G2 (nsg13_hv_pmos_flicker) and a field on SKY130 (msky130_fd_pr__nfet_01v8.1overf).
            # The device is the instance inside the cell, such as xmp1 of n.xnz_dut.xmp1.nsg13_hv_pmos.
            parts = name.split(".")
            if len(parts) < 3 or PART.search(parts[-1]) or any(name.startswith(other + ".") for other in names):
                continue
            devices[parts[-2]] += float(values[name]) ** 2
        if not devices:
            raise LogError(f"a noise block at {frequency:g} Hz without any device's contribution")
        found[frequency] = (total, {device: math.sqrt(power) / gain for device, power in devices.items()})
    if not found:
        raise LogError("no noise contributions in the log")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", type=pathlib.Path, help="run.log of the noise bench")
    args = parser.parse_args(argv)
    try:
        found = contributions(args.log.read_text())
    except (OSError, LogError) as error:
        print(f"noise_contributions: {error}", file=sys.stderr)
        return 1
    for frequency, (total, devices) in sorted(found.items(), reverse=True):
        print(f"{frequency / 1e3:g} kHz, {total * 1e9:.2f} nV/rtHz in all")
        for device, density in sorted(devices.items(), key=lambda item: -item[1]):
            if density * 1e9 >= 0.05:
                print(f"  {device:10s} {density * 1e9:6.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
