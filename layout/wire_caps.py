# ==============================================================================
# wire_caps.py  Extracted wire capacitance of named nets, and their spread
# ==============================================================================
import argparse
import re
import sys

RING_NETS = [f"n{stage}" for stage in range(21)]

SCALE = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
    "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18,
}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?")


class NetlistError(Exception):
    pass


# ------------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------------

def value(text):
    """SPICE number with its scale suffix (0.12f, 6.5e-17, 1.2fF). Any other
    letters are refused rather than dropped as ngspice would, so that a
    corrupted value can't pass as farads."""
    match = NUMBER.fullmatch(text.lower())
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def statements(lines):
    """Joined statements with their first line number; comments dropped."""
    statement, start = None, 0
    for number, line in enumerate(lines, 1):
        text = line.split(";")[0].rstrip() if not line.startswith("*") else ""
        if not text.strip():
            continue
        if text.startswith("+"):
            if statement is None:
                raise NetlistError(f"line {number}: continuation with nothing before it")
            statement += " " + text[1:]
            continue
        if statement is not None:
            yield start, statement
        statement, start = text, number
    if statement is not None:
        yield start, statement


def net_caps(path):
    """Sum of the capacitors on each net (fF), names in lower case."""
    try:
        with open(path) as netlist:
            lines = netlist.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"{path}: {error}")

    caps, subcircuits = {}, 0
    for number, text in statements(lines):
        fields = text.split()
        first = fields[0][0].lower()
        if first == ".":
            subcircuits += fields[0].lower() == ".subckt"
            continue
        if not first.isalpha() or len(fields) < 3:
            raise NetlistError(f"{path} line {number}: not a netlist line: {text.strip()}")
        if first != "c":
            continue

        if len(fields) < 4:
            raise NetlistError(f"{path} line {number}: capacitor without a value: {text.strip()}")
        plus, minus = fields[1].lower(), fields[2].lower()
        try:
            farads = value(fields[3].split("=")[-1])
        except ValueError:
            raise NetlistError(f"{path} line {number}: capacitor value not understood: {fields[3]}")
        if plus == minus:
            continue
        for net in (plus, minus):
            caps[net] = caps.get(net, 0.0) + farads * 1e15

    if subcircuits > 1:
        raise NetlistError(f"{path}: {subcircuits} subcircuits; a flat extracted netlist has one")
    if not caps:
        raise NetlistError(f"{path}: no capacitors")
    return caps


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def report(path, nets, tolerance):
    caps = net_caps(path)
    missing = [net for net in nets if net.lower() not in caps]
    if missing:
        raise NetlistError(f"{path}: no capacitor on {', '.join(missing)}")

    values = [caps[net.lower()] for net in nets]
    mean = sum(values) / len(values)
    print(f"{'net':<10} {'C (fF)':>8} {'from mean':>10}")
    for net, farads in zip(nets, values):
        print(f"{net:<10} {farads:8.3f} {100 * (farads / mean - 1):+9.1f}%")

    spread = max(values) / min(values) - 1
    deviation = max(abs(farads / mean - 1) for farads in values)
    print(f"largest {max(values):.3f} fF, smallest {min(values):.3f} fF, mean {mean:.3f} fF")
    print(f"spread (largest over smallest) {100 * spread:.1f}%, "
          f"largest deviation from the mean {100 * deviation:.1f}%")
    passed = spread <= tolerance / 100
    print(f"{'PASS' if passed else 'FAIL'}  spread {100 * spread:.1f}% "
          f"{'within' if passed else 'over'} {tolerance:g}% on {len(nets)} nets")
    return passed


def main(arguments):
    parser = argparse.ArgumentParser(description="Wire capacitance of named nets in an extracted netlist")
    parser.add_argument("netlist")
    parser.add_argument("--nets", help="comma-separated net names (default: the ring's n0 to n20)")
    parser.add_argument("--tolerance", type=float, default=10.0,
                        help="largest allowed spread, largest over smallest less one, in %% (default 10)")
    options = parser.parse_args(arguments)

    nets = [net.strip() for net in options.nets.split(",")] if options.nets else RING_NETS
    if len(nets) < 2 or not all(nets):
        print("FAIL  --nets needs at least two net names", file=sys.stderr)
        return 2
    if options.tolerance < 0:
        print("FAIL  --tolerance must not be negative", file=sys.stderr)
        return 2

    try:
        return 0 if report(options.netlist, nets, options.tolerance) else 1
    except NetlistError as error:
        print(f"FAIL  {error}")
        return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
