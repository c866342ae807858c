# ----------------------------------------------------------------------------
# straps.py    wiring capacitance of the macro's straps against the estimates
# ----------------------------------------------------------------------------
# The macro's lean netlist holds every block's wiring and the straps between
# the blocks; each block's own lean netlist holds its wiring alone. The
# difference on a net between blocks is its straps' capacitance, which is
# set against the estimated load of the channel's schematic.
#   python3 tools/straps.py build/lean cells/channel.spice

import re
import sys
from pathlib import Path

# Net of the macro: (block, net in that block) pairs that the macro joins
NETS = {
    "pz":         [("core", "pz"), ("shaper", "pz")],
    "aout":       [("shaper", "aout"), ("discriminator", "aout")],
    "shaper_out": [("shaper", "out"), ("shaper", "fb")],
    "vref":       [("core", "vref"), ("shaper", "vref")],
    "csa_out":    [("core", "fb"), ("core", "csa_out")],
}

ESTIMATE = re.compile(r"^XCw\d+\s+(\S+)\s+\S+\s+cparasitic\s+c=([0-9.]+)f", re.IGNORECASE)
SUFFIX = {"f": 1e-15, "p": 1e-12, "a": 1e-18}


class StrapError(Exception):
    pass


def farads(text):
    match = re.match(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpa]?)$", text, re.IGNORECASE)
    if not match:
        raise StrapError(f"not a capacitance: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2).lower(), 1.0)


def wiring(path):
    """The wiring capacitors of a lean netlist as (node, node, farads)."""
    path = Path(path)
    if not path.is_file():
        raise StrapError(f"{path} is missing")
    caps = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower().startswith("cw"):
            if len(words) < 4:
                raise StrapError(f"{path}: short capacitor line: {line}")
            caps.append((words[1], words[2], farads(words[3])))
    if not caps:
        raise StrapError(f"{path}: no wiring capacitors")
    return caps


def load(caps, members):
    """Capacitance from a set of nodes to every node outside it."""
    return sum(c for a, b, c in caps if (a in members) != (b in members))


def estimates(path):
    found = {}
    for line in Path(path).read_text().splitlines():
        match = ESTIMATE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def main(argv):
    if len(argv) != 2:
        print("usage: straps.py LEAN_FOLDER CHANNEL_SPICE", file=sys.stderr)
        return 2
    folder, channel = Path(argv[0]), argv[1]
    try:
        macro = wiring(folder / "channel.spice")
        blocks = {name: wiring(folder / f"{name}.spice") for name in ("core", "shaper", "discriminator")}
        guess = estimates(channel)
    except StrapError as error:
        print(f"straps: {error}", file=sys.stderr)
        return 2
    print(f"{'net':12s} {'macro fF':>9s} {'blocks fF':>10s} {'straps fF':>10s} {'estimate fF':>12s}")
    for net, members in NETS.items():
        whole = load(macro, {net})
        parts = sum(load(blocks[block], {name for b, name in members if b == block})
                    for block in {block for block, _ in members})
        estimate = f"{guess[net]:.0f}" if net in guess else "none"
        print(f"{net:12s} {whole * 1e15:9.1f} {parts * 1e15:10.1f} {(whole - parts) * 1e15:10.1f} {estimate:>12s}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
