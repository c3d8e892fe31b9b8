"""The no-signal reading with injected noise, as an input level, once the noise is shown to be there."""

import pathlib
import re
import sys

from .floor import floor_uv
from .points import MeasureError, read_points

FIGURE = re.compile(r"^(injected_uv|expected_uv)\s*=\s*(\S+)\s*$")

# a 20 us record of 1 ns samples scatters its rms by about 0.5 %
TOLERANCE = 0.05


def injected_figures(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such log")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            found[match[1]] = float(match[2])
        except ValueError:
            raise MeasureError(f"{path}: not a number in {line.strip()!r}") from None
    for name in ("injected_uv", "expected_uv"):
        if name not in found:
            raise MeasureError(f"{path}: no {name}")
    return found["injected_uv"], found["expected_uv"]


def check_injected(injected, expected):
    if not expected > 0:
        raise MeasureError(f"expected noise of {expected} uV: the chain's noise was not computed")
    if abs(injected - expected) > TOLERANCE * expected:
        raise MeasureError(f"injected noise of {injected:.4g} uV against {expected:.4g} uV expected")


def main(folder):
    log = f"{folder}/run.log"
    check_injected(*injected_figures(log))
    print(f"floor_uv = {floor_uv(read_points(log, 'floor')):.3f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1])
    except MeasureError as error:
        sys.exit(f"floor_noise: {error}")
