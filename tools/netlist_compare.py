# ----------------------------------------------------------------------------
# netlist_compare.py    two SPICE netlists compared device by device
# ----------------------------------------------------------------------------
# Each element line becomes (name, model, sorted parameters, nets in pin
# order); the two netlists are equal when these sets and the subcircuit
# headers are. Line order, comments and case do not count.
#   python3 tools/netlist_compare.py old.spice new.spice

import sys


def lines(path):
    """Netlist lines with continuations joined, lower case."""
    joined = []
    with open(path) as stream:
        for line in stream:
            line = line.strip().lower()
            if line.startswith("+") and joined:
                joined[-1] += " " + line[1:]
            elif line:
                joined.append(line)
    return joined


def read(path):
    """Subcircuit headers and the set of devices of one netlist."""
    headers, devices = [], set()
    for line in lines(path):
        words = line.split()
        if words[0] in (".subckt", "**.subckt"):
            headers.append(tuple(words[1:]))
        elif words[0][0].isalpha():
            bare = [word for word in words if "=" not in word]
            parameters = tuple(sorted(word for word in words if "=" in word))
            devices.add((bare[0], bare[-1], parameters, tuple(bare[1:-1])))
    return headers, devices


def differences(old_path, new_path):
    """Lines that describe each difference; none when the netlists are equal."""
    old_headers, old = read(old_path)
    new_headers, new = read(new_path)
    report = []
    if old_headers != new_headers:
        report.append(f"subcircuit header: {old_headers} -> {new_headers}")
    old_by_name = {device[0]: device for device in old - new}
    new_by_name = {device[0]: device for device in new - old}
    for name in sorted(old_by_name.keys() | new_by_name.keys()):
        if name not in new_by_name:
            report.append(f"{name}: only in {old_path}")
        elif name not in old_by_name:
            report.append(f"{name}: only in {new_path}")
        else:
            _, old_model, old_parameters, old_nets = old_by_name[name]
            _, new_model, new_parameters, new_nets = new_by_name[name]
            if old_model != new_model:
                report.append(f"{name}: model {old_model} -> {new_model}")
            was = dict(word.split("=", 1) for word in old_parameters)
            now = dict(word.split("=", 1) for word in new_parameters)
            for key in sorted(was.keys() | now.keys()):
                if was.get(key) != now.get(key):
                    report.append(f"{name}: {key} {was.get(key)} -> {now.get(key)}")
            if len(old_nets) != len(new_nets):
                report.append(f"{name}: nets {old_nets} -> {new_nets}")
            else:
                for pin, (old_net, new_net) in enumerate(zip(old_nets, new_nets), 1):
                    if old_net != new_net:
                        report.append(f"{name}: net of pin {pin} {old_net} -> {new_net}")
    return report


def main(arguments):
    if len(arguments) != 2:
        raise SystemExit("usage: netlist_compare.py old.spice new.spice")
    report = differences(*arguments)
    for line in report:
        print(line)
    if report:
        print(f"differ: {len(report)} differences")
        return 1
    print(f"equal: {len(read(arguments[0])[1])} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
