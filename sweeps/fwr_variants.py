"""Copies of the rectifier with its pairs, its tails or both drawn without mismatch, for sweeps/fwr_parts.sp."""

import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent

# a mult this large leaves a device's drawn threshold shift at nothing; mult sets no current in the kit's models
IDEAL_MULT = "1e9"


def variant(body, name, pairs, tails):
    lines = []
    for line in body.splitlines():
        if line.lower().startswith(".subckt"):
            line = line.replace(" fwr ", f" {name} ", 1)
        elif line.upper().startswith("XM"):
            line = line.split("$")[0].rstrip()
            is_tail = line.upper().startswith("XMT")
            if (is_tail and tails) or (not is_tail and pairs):
                line = re.sub(r"\s+mult=\S+", "", line) + f" mult={IDEAL_MULT}"
        lines.append(line)
    return "\n".join(lines)


def main():
    text = (ROOT / "ip" / "fwr.spice").read_text()
    body = text[text.index(".subckt fwr "):text.index(".ends") + len(".ends")]
    out = pathlib.Path(sys.argv[1])
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n\n".join([
        variant(body, "fwr_ideal_pairs", True, False),
        variant(body, "fwr_ideal_tails", False, True),
        variant(body, "fwr_ideal", True, True),
    ]) + "\n")


if __name__ == "__main__":
    main()
