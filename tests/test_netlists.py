import pathlib
import re

IP = pathlib.Path(__file__).parent.parent / "ip"
MOS = re.compile(r"^x\S*\s.*\bsky130_fd_pr__[np]fet_01v8\b", re.IGNORECASE)


def unmatched_copies(text):
    """MOS lines whose m=N copies share one mismatch draw, because mult=N is missing or differs."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        if not MOS.match(line):
            continue
        copies = re.search(r"\bm=(\S+)", line)
        if copies is None:
            continue
        units = re.search(r"\bmult=(\S+)", line)
        if units is None or units.group(1) != copies.group(1):
            found.append((number, line.strip()))
    return found


def test_every_copy_draws_its_own_mismatch():
    files = sorted(IP.glob("*.spice"))
    assert files, "no netlists under ip/"
    offenders = [f"{path.name}:{number}: {line}" for path in files for number, line in unmatched_copies(path.read_text())]
    assert not offenders, "m= without an equal mult=:\n" + "\n".join(offenders)


def test_copies_without_mult_are_found():
    text = "\n".join([
        "XA d g s vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=7",
        "XB d g s vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=7 mult=7",
        "XC d g s vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=4 mult=2",
        "XD d g s vss sky130_fd_pr__nfet_01v8 w=1 l=2",
        "XR a b vss sky130_fd_pr__res_high_po_0p69 l=39 m=2",
        "* XE d g s vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=3",
    ])
    assert [number for number, _ in unmatched_copies(text)] == [1, 3]
