# ----------------------------------------------------------------------------
# enc_split.py    the ENC split by block, from a noise bench's device table
# ----------------------------------------------------------------------------
# Reads noise_contributions.csv, which the noise bench's post step writes from
# each device's own output spectrum, and prints one line per group of devices
# (root sum of squares of its devices' ENC) as a Markdown table for the README.
# A device that no group names is printed under "not grouped", never dropped.
#   python3 tools/enc_split.py build/signoff/channel/spec/noise/tt/noise_contributions.csv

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


def split(path):
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    if not rows or "device" not in rows[0] or "enc_e" not in rows[0]:
        raise SystemExit(f"enc_split: {path} has no device and enc_e columns")
    power = {}
    for row in rows:
        name = row["device"]
        try:
            enc = float(row["enc_e"])
        except ValueError:
            raise SystemExit(f"enc_split: unreadable ENC {row['enc_e']!r} of {name} in {path}")
        line = next((label for label, pattern in GROUPS if re.search(pattern, name)), "not grouped")
        power[line] = power.get(line, 0.0) + enc * enc
    return power


def main(argv):
    if len(argv) != 1:
        raise SystemExit("usage: enc_split.py noise_contributions.csv")
    power = split(argv[0])
    print("| Source | Simulated (e- rms) |")
    print("|---|---|")
    for line, energy in sorted(power.items(), key=lambda item: -item[1]):
        print(f"| {line} | {math.sqrt(energy):.0f} |")
    print(f"| root sum of squares of all devices | {math.sqrt(sum(power.values())):.0f} |")


if __name__ == "__main__":
    main(sys.argv[1:])
