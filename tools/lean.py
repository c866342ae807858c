# ----------------------------------------------------------------------------
# lean.py    merged-finger netlist of the extracted core
# ----------------------------------------------------------------------------
# Magic writes the drawn core finger by finger. Fingers of one device (same
# model, width, length, gate, bulk and the same pair of source and drain
# nets) become one instance with m the finger count, each finger turned to
# one orientation, and ad/as/pd/ps the fingers' mean, so that the junctions
# add up to the same area and perimeter. The kit passes m to PSP as mult,
# which gives exactly the parallel fingers. Merged with ng instead, the
# 320-finger input device gave 41 % more input noise at 10 MHz than its
# fingers, so ng is not used. The kit's mismatch library scales its sigma
# with 1/sqrt(m l w), so a merged instance keeps its fingers' statistics.
#
# Dropped: devices whose terminals all sit on one net (dummies), the Rfloat
# shunts of nets that nothing else touches any more, and wiring capacitors
# under --least (0.1 fF). The sum of wiring capacitance kept is printed and
# written into the netlist's head.

import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
TWO_TERMINAL = {"rppd": 3, "rhigh": 3, "rsil": 3, "cap_cmim": 2}
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?$", re.IGNORECASE)


class LeanError(Exception):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise LeanError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1.0)


def fmt(number, unit=""):
    return f"{number:.6g}{unit}"


def parameters(fields, line):
    params = OrderedDict()
    for field in fields:
        if "=" not in field:
            raise LeanError(f"expected name=value in: {line}")
        name, text = field.split("=", 1)
        params[name.lower()] = text
    return params


def read(path):
    """Header, ports, devices, wiring capacitors and shunts of one flat .subckt."""
    lines = Path(path).read_text().splitlines()
    if any(line.startswith("+") for line in lines):
        raise LeanError(f"{path}: continuation lines are not expected")
    subckt = [line for line in lines if line.lower().startswith(".subckt")]
    if len(subckt) != 1 or not any(line.lower().startswith(".ends") for line in lines):
        raise LeanError(f"{path}: expected exactly one .subckt ... .ends")
    head = subckt[0].split()
    devices, caps, shunts = [], [], []
    for line in lines:
        fields = line.split()
        if not fields or line.startswith("*") or fields[0].lower() in (".subckt", ".ends"):
            continue
        kind = fields[0][0].upper()
        if kind == "X":
            model = next((f for f in fields[1:] if "=" not in f and f in MOS | set(TWO_TERMINAL)), None)
            if model is None:
                raise LeanError(f"unknown device: {line}")
            at = fields.index(model)
            devices.append({"name": fields[0], "nets": fields[1:at], "model": model,
                            "params": parameters(fields[at + 1:], line)})
        elif kind == "C" and len(fields) == 4:
            caps.append((fields[0], fields[1], fields[2], value(fields[3])))
        elif kind == "R" and fields[0].lower().startswith("rfloat") and len(fields) == 4:
            shunts.append(fields)
        else:
            raise LeanError(f"unparsed line: {line}")
    if not devices:
        raise LeanError(f"{path}: no devices")
    return head[1], head[2:], devices, caps, shunts


def merge(devices):
    """Merged MOS groups and the other devices, dummies dropped; counts of each."""
    groups = OrderedDict()
    others = []
    dropped = 0
    for device in devices:
        nets = device["nets"]
        if len(set(nets)) == 1:
            dropped += 1
            continue
        if device["model"] not in MOS:
            others.append(device)
            continue
        if len(nets) != 4:
            raise LeanError(f"{device['name']}: a MOS needs four nets")
        drain, gate, source, bulk = nets
        params = dict(device["params"])
        turned = source < drain
        if turned:
            drain, source = source, drain
            for a, b in (("ad", "as"), ("pd", "ps")):
                params[a], params[b] = params.get(b, "0"), params.get(a, "0")
        key = (device["model"], params.get("w"), params.get("l"), params.get("ng", "1"), drain, gate, source, bulk)
        group = groups.setdefault(key, {"m": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0,
                                        "turned": 0, "extra": {}})
        group["turned"] += turned
        group["m"] += 1
        for name in ("ad", "as", "pd", "ps"):
            group[name] += value(params.get(name, "0"))
        extra = {k: v for k, v in params.items() if k not in ("w", "l", "ng", "ad", "as", "pd", "ps", "m")}
        if "m" in params and value(params["m"]) != 1:
            raise LeanError(f"{device['name']}: m other than 1 is not merged")
        if group["extra"] and group["extra"] != extra:
            raise LeanError(f"{device['name']}: parameters differ within one group")
        group["extra"] = extra
    return groups, others, dropped


def write(source, out, least):
    name, ports, devices, caps, shunts = read(source)
    groups, others, dropped = merge(devices)

    kept_caps = [cap for cap in caps if cap[3] >= least]
    total = sum(cap[3] for cap in caps)
    kept = sum(cap[3] for cap in kept_caps)

    body = []
    for index, ((model, width, length, fingers, drain, gate, src, bulk), group) in enumerate(groups.items()):
        # written the way most of its fingers are drawn
        count = group["m"]
        if 2 * group["turned"] > count:
            drain, src = src, drain
            group["ad"], group["as"], group["pd"], group["ps"] = group["as"], group["ad"], group["ps"], group["pd"]
        extra = " ".join(f"{k}={v}" for k, v in group["extra"].items())
        body.append(f"XM{index} {drain} {gate} {src} {bulk} {model} w={width} l={length} ng={fingers} "
                    f"m={count} ad={fmt(group['ad'] / count)} as={fmt(group['as'] / count)} "
                    f"pd={fmt(group['pd'] / count)} ps={fmt(group['ps'] / count)} {extra}".rstrip())
    for device in others:
        params = " ".join(f"{k}={v}" for k, v in device["params"].items())
        body.append(f"{device['name']} {' '.join(device['nets'])} {device['model']} {params}")
    for cap in kept_caps:
        body.append(f"{cap[0]} {cap[1]} {cap[2]} {cap[3]:.6g}")

    used = {net for line in body for net in line.split()[1:]}
    body += [" ".join(shunt) for shunt in shunts if shunt[1] in used]

    fingers = sum(1 for d in devices if d["model"] in MOS)
    summary = (f"{fingers} MOS fingers merged into {len(groups)} instances with m, {dropped} dummies dropped, "
               f"{len(others)} resistors and capacitors kept; wiring {len(kept_caps)} of {len(caps)} "
               f"capacitors, {kept * 1e15:.1f} of {total * 1e15:.1f} fF "
               f"({100 * kept / total if total else 100:.2f} %) kept, those under {least * 1e15:g} fF dropped")
    text = [f"* {name}, lean netlist written by tools/lean.py from {source}",
            f"* {summary}",
            f".subckt {name} {' '.join(ports)}", *body, f".ends {name}", ""]
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(text))
    return summary


def main():
    parser = argparse.ArgumentParser(description="merge the fingers of a Magic extraction")
    parser.add_argument("source")
    parser.add_argument("out")
    parser.add_argument("--least", type=float, default=0.1e-15, help="smallest wiring capacitor kept, in F")
    args = parser.parse_args()
    try:
        print(f"lean: {write(args.source, args.out, args.least)}")
    except (LeanError, OSError, KeyError) as error:
        sys.exit(f"lean: {error}")


if __name__ == "__main__":
    main()
