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


ROOT = IP.parent
TAIL_MIRROR = {
    "ip/fwr.spice": ("fwr", {"nb"}),
    "ip/bias.spice": ("reference_out", {"nref"}),
    "benches/reference.sp": (None, {"nbd"}),
    "benches/fwr_law.sp": (None, {"nbd", "nb"}),
    "benches/out_filter_dc.sp": (None, {"nbd", "nbs"}),
    "benches/startup.sp": (None, {"nbdf", "nbds"}),
}


def gate_sizes(text, subckt, gates):
    """(name, w, l) of every MOS whose gate is on one of gates, inside subckt or anywhere"""
    found = []
    inside = subckt is None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if subckt is not None and words[0].lower() == ".subckt":
            inside = words[1] == subckt
        elif subckt is not None and words[0].lower() == ".ends":
            inside = False
        elif inside and MOS.match(line) and words[2] in gates:
            values = dict(word.split("=", 1) for word in words if "=" in word)
            found.append((words[0], float(values["w"]), float(values["l"])))
    return found


def mirror_sizes(texts):
    """every (w, l) of the tail mirror, with the devices that have it"""
    sizes = {}
    for path, text in texts.items():
        subckt, gates = TAIL_MIRROR[path]
        for name, w, l in gate_sizes(text, subckt, gates):
            sizes.setdefault((w, l), []).append(f"{path}:{name}")
    return sizes


def test_tail_mirror_has_one_unit():
    texts = {path: (ROOT / path).read_text() for path in TAIL_MIRROR}
    for path, text in texts.items():
        assert gate_sizes(text, *TAIL_MIRROR[path]), f"no tail unit found in {path}"
    sizes = mirror_sizes(texts)
    assert len(sizes) == 1, f"tail mirror units of several sizes: {sizes}"


def test_mismatched_tail_unit_is_found():
    fwr = "\n".join([
        ".subckt fwr vdd vss inp inn iout nb",
        "XMA5 iout inn sa vss sky130_fd_pr__nfet_01v8 w=6 l=0.5",
        "XMTA sa nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 m=7 mult=7",
        "XMTB sb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 m=7 mult=7",
        ".ends",
    ])
    bias = "\n".join([
        ".subckt reference_amp vdd vss nb x oa",
        "XMT tail nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=2 mult=2",
        ".ends",
        ".subckt reference_out vdd vss nb oa x nref",
        "XPC1 nref gp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4",
        "XMO1 nref nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8",
        ".ends",
    ])
    bench = "xunit1 drain nbd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8"
    texts = {"ip/fwr.spice": fwr, "ip/bias.spice": bias, "benches/reference.sp": bench}
    assert list(mirror_sizes(texts)) == [(2.0, 8.0)]
    texts["benches/reference.sp"] = bench + "\nxunit2 drain nbd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2"
    assert mirror_sizes(texts) == {(2.0, 8.0): ["ip/fwr.spice:XMTA", "ip/fwr.spice:XMTB", "ip/bias.spice:XMO1",
                                                "benches/reference.sp:xunit1"],
                                   (1.0, 2.0): ["benches/reference.sp:xunit2"]}
