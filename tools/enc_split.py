# ----------------------------------------------------------------------------
# enc_split.py    the ENC split by block, from a noise bench's device table
# ----------------------------------------------------------------------------
# Reads noise_contributions.csv, which the noise bench's post step writes from
# each device's own output spectrum, and prints one line per group of devices
# (root sum of squares of its devices' ENC) as a Markdown table for the README.
# A device that no group names is printed under "not grouped", never dropped.
# On the drawn blocks the devices carry the extraction's names; given the
# lean netlists of the core and the shaper, each is placed in its group by
# the nets it touches, a resistor segment by the named nets at the ends of
# its chain. The discriminator's devices are one line whatever their names.
#   python3 tools/enc_split.py build/signoff/channel/spec/noise/tt/noise_contributions.csv \
#       build/lean/core.spice build/lean/shaper.spice

import csv
import math
import re
import sys

# (line of the table, pattern of the device's full instance name)
GROUPS = [
    ("input device, eight units", r"xcore\.xcsa\.xm1[a-h]$"),
    ("folding sink and its degeneration", r"xcore\.xcsa\.x(msink|rdeg)$"),
    ("Sallen-Key and gain resistors", r"xshaper\.xnetwork\."),
    ("op-amp", r"xshaper\.xopamp\."),
    ("cascode, cascode load and fold clamp", r"xcore\.xcsa\.x(mcn|mpc|mpl|mcl)$"),
    ("cascode gate feed of the CSA", r"xcore\.xcsa\.x(mp2|mcnb|rcn)$"),
    ("sink gate bias and its filter (Mb1, Rb1, Rf1)", r"xcore\.xcsa\.x(mb1|rb1|rf1)$"),
    ("other CSA bias and the follower", r"xcore\.xcsa\.x(mb2|rb2|mp1|rf2|mp3|mnfd|mb3|rb3|mpcb|rcp|mof|mofs)$"),
    ("conveyor", r"xcore\.xconveyor\."),
    ("Rp of the pz network", r"xcore\.xnetwork\.xrp$"),
    ("aout low-pass", r"xshaper\.xfilter\."),
    ("discriminator", r"xdiscriminator\."),
    ("board source resistors (bench)", r"^[^.]+$"),
]


# (line of the table, test of a drawn device's model and nets)
DRAWN = [
    ("input device, eight units", lambda model, nets: model.endswith("pmos") and nets[1] == "in"),
    ("folding sink and its degeneration",
     lambda model, nets: nets[1] == "xcsa_vbn" if "mos" in model else set(nets) == {"xcsa_sdeg", "vss"}),
    ("cascode, cascode load and fold clamp",
     lambda model, nets: "mos" in model and bool({"xcsa_fold", "xcsa_hz", "xcsa_pl"} & set(nets))),
    ("cascode gate feed of the CSA",
     lambda model, nets: "mos" in model and bool({"xcsa_vcn", "xcsa_rcn"} & set(nets))
     or set(nets) == {"xcsa_rcn", "vss"}),
    ("sink gate bias and its filter (Mb1, Rb1, Rf1)",
     lambda model, nets: bool({"xcsa_sb1"} & set(nets)) or set(nets) == {"ib_csa", "xcsa_vbn"}
     or "mos" in model and nets[:3] == ["ib_csa", "ib_csa", "xcsa_sb1"]),
    ("other CSA bias and the follower", lambda model, nets: any(net.startswith("xcsa_") for net in nets)
     or "csa_out" in nets or "ib_csa" in nets),
    ("conveyor", lambda model, nets: any(net.startswith("xconveyor_") for net in nets) or "ib_conv" in nets),
    ("Rp of the pz network", lambda model, nets: set(nets) == {"pz", "vref"}),
]

# The drawn shaper: the op-amp's devices, its compensation and bias filter,
# the low-pass from fb to aout, and the Sallen-Key and gain network
SHAPER = [
    ("aout low-pass", lambda model, nets: set(nets) in ({"fb", "aout"}, {"aout", "vss"})),
    ("op-amp", lambda model, nets: "mos" in model or model == "rhigh" or "out" in nets
     or any(net.startswith("xopamp_") for net in nets)),
    ("Sallen-Key and gain resistors", lambda model, nets: True),
]


def drawn_devices(path):
    """Model and nets of each device of a flat netlist, a resistor segment with its chain's named ends."""
    devices = {}
    for line in open(path):
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X"):
            continue
        model = next((field for field in fields[1:] if "=" not in field and field.startswith(("sg13", "rppd",
                                                                                                "rhigh", "cap_"))), None)
        if model is None:
            raise SystemExit(f"enc_split: no model in {line.strip()!r} of {path}")
        nets = fields[1:fields.index(model)]
        devices[fields[0].lower()] = (model, nets if "mos" in model else nets[:2])
    chains = {}
    for name, (model, nets) in devices.items():
        if model in ("rppd", "rhigh"):
            for net in nets:
                chains.setdefault(net, []).append(name)
    for name, (model, nets) in list(devices.items()):
        if model not in ("rppd", "rhigh"):
            continue
        ends, seen, todo = set(), {name}, list(nets)
        while todo:
            net = todo.pop()
            if not net.startswith("net_"):
                ends.add(net)
                continue
            for other in chains.get(net, []):
                if other not in seen:
                    seen.add(other)
                    todo += devices[other][1]
        devices[name] = (model, sorted(ends))
    return devices


def drawn_group(name, devices, shaper=None):
    instance = name.rsplit(".", 1)[-1]
    if ".xshaper." in name and shaper and instance in shaper:
        model, nets = shaper[instance]
        return next(label for label, test in SHAPER if test(model, nets))
    if ".xcore." not in name or instance not in devices:
        return None
    model, nets = devices[instance]
    return next((label for label, test in DRAWN if test(model, nets)), None)


def split(path, netlist=None, shaper_netlist=None):
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    if not rows or "device" not in rows[0] or "enc_e" not in rows[0]:
        raise SystemExit(f"enc_split: {path} has no device and enc_e columns")
    devices = drawn_devices(netlist) if netlist else {}
    shaper = drawn_devices(shaper_netlist) if shaper_netlist else None
    power = {}
    for row in rows:
        name = row["device"]
        try:
            enc = float(row["enc_e"])
        except ValueError:
            raise SystemExit(f"enc_split: unreadable ENC {row['enc_e']!r} of {name} in {path}")
        line = next((label for label, pattern in GROUPS if re.search(pattern, name)), None)
        if line is None and netlist:
            line = drawn_group(name, devices, shaper)
        line = line or "not grouped"
        power[line] = power.get(line, 0.0) + enc * enc
    return power


def main(argv):
    if len(argv) not in (1, 2, 3):
        raise SystemExit("usage: enc_split.py noise_contributions.csv [lean netlists of the core and the shaper]")
    power = split(*argv)
    print("| Source | Simulated (e- rms) |")
    print("|---|---|")
    for line, energy in sorted(power.items(), key=lambda item: -item[1]):
        print(f"| {line} | {math.sqrt(energy):.0f} |")
    print(f"| root sum of squares of all devices | {math.sqrt(sum(power.values())):.0f} |")


if __name__ == "__main__":
    main(sys.argv[1:])
