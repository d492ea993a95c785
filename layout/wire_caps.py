# ==============================================================================
# wire_caps.py  Extracted wire capacitance of named nets, by partner
# ==============================================================================
import argparse
import os
import re
import sys

RING_NETS = [f"n{stage}" for stage in range(21)]

# partner classes, names in lower case
GROUND = ["vss", "0", "gnd", "sub", "substrate"]
STATIC = ["vdda", "vreg", "vddd", "vref", "en", "enb", "ibias"]
CLASSES = ["ground", "static", "switching"]

# A resistor at least this large from a net to ground only keeps the
# simulator's matrix from going singular.
FLOAT_TIE = 1e12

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


def pins(fields):
    """Nets on an element other than a capacitor or a plain resistor. The
    last bare word is the model or subcircuit, so a short line keeps them all."""
    words = [field.lower() for field in fields[1:] if "=" not in field]
    return words[:-1] if len(words) > 1 else words


class Netlist:
    """Capacitors of a flat extracted netlist and the nets that float."""

    def __init__(self, path, ground=GROUND):
        self.path = path
        self.name = os.path.basename(path)
        self.capacitors = []        # (plus, minus, fF)
        self.ports = set()
        self.touched = set()        # nets on a pin of anything but C and a float tie
        self.ties = {}              # net -> ohms of its tie to ground
        self.read(ground)
        self.floating = set(self.ties) - self.touched - self.ports

    def read(self, ground):
        try:
            with open(self.path) as netlist:
                lines = netlist.read().splitlines()
        except (OSError, UnicodeDecodeError) as error:
            raise NetlistError(f"{self.path}: {error}")

        subcircuits = 0
        for number, text in statements(lines):
            fields = text.split()
            first = fields[0][0].lower()
            where = f"{self.path} line {number}"
            if first == ".":
                if fields[0].lower() == ".subckt":
                    subcircuits += 1
                    if len(fields) > 1:
                        self.name = fields[1]
                    self.ports.update(field.lower() for field in fields[2:] if "=" not in field)
                continue
            if not first.isalpha() or len(fields) < 3:
                raise NetlistError(f"{where}: not a netlist line: {text.strip()}")

            if first == "c":
                self.capacitor(fields, where, text)
            elif first == "r" and len(fields) >= 4 and self.tie(fields, ground):
                continue
            else:
                self.touched.update(pins(fields))

        if subcircuits > 1:
            raise NetlistError(f"{self.path}: {subcircuits} subcircuits; a flat extracted netlist has one")
        if not self.capacitors:
            raise NetlistError(f"{self.path}: no capacitors")

    def capacitor(self, fields, where, text):
        if len(fields) < 4:
            raise NetlistError(f"{where}: capacitor without a value: {text.strip()}")
        plus, minus = fields[1].lower(), fields[2].lower()
        try:
            farads = value(fields[3].split("=")[-1])
        except ValueError:
            raise NetlistError(f"{where}: capacitor value not understood: {fields[3]}")
        if plus != minus:
            self.capacitors.append((plus, minus, farads * 1e15))

    def tie(self, fields, ground):
        """Record a resistor of FLOAT_TIE or more from a net to ground."""
        plus, minus = fields[1].lower(), fields[2].lower()
        try:
            ohms = value(fields[3])
        except ValueError:
            return False
        if ohms < FLOAT_TIE or (plus in ground) == (minus in ground):
            self.touched.update((plus, minus))
            return True
        net = minus if plus in ground else plus
        self.ties[net] = ohms
        self.touched.add(plus if plus in ground else minus)
        return True

    def wiring(self, floating=True):
        """Sum of every capacitor once, in fF; floating=False leaves out those
        that touch a floating net."""
        return sum(farads for plus, minus, farads in self.capacitors
                   if floating or not {plus, minus} & self.floating)

    def partners(self, net):
        """Capacitance of one net to each other net, floating nets left out."""
        found = {}
        for plus, minus, farads in self.capacitors:
            if net not in (plus, minus):
                continue
            other = minus if plus == net else plus
            if other not in self.floating:
                found[other] = found.get(other, 0.0) + farads
        return found

    def has(self, net):
        return any(net in (plus, minus) for plus, minus, _ in self.capacitors)


def classify(partner, ground, static):
    if partner in ground:
        return "ground"
    if partner in static:
        return "static"
    return "switching"


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def floating_note(netlist):
    if not netlist.floating:
        print("floating nets: none (no net is tied to ground only through "
              f"{FLOAT_TIE:g} ohm or more)")
        return
    left_out = netlist.wiring() - netlist.wiring(floating=False)
    print(f"floating nets left out of every total: {len(netlist.floating)} nets tied to ground "
          f"only through {FLOAT_TIE:g} ohm or more, {left_out:.3f} fF on them")


def report(path, nets, tolerance, ground, static, detail):
    netlist = Netlist(path, ground)
    names = [net.lower() for net in nets]
    missing = [net for net, name in zip(nets, names) if not netlist.has(name)]
    if missing:
        raise NetlistError(f"{path}: no capacitor on {', '.join(missing)}")
    floating = [net for net, name in zip(nets, names) if name in netlist.floating]
    if floating:
        raise NetlistError(f"{path}: {', '.join(floating)} float, so they can't be matched")

    split = {}
    for net, name in zip(nets, names):
        classes = dict.fromkeys(CLASSES, 0.0)
        partners = netlist.partners(name)
        for partner, farads in partners.items():
            classes[classify(partner, ground, static)] += farads
        split[net] = (classes, partners)
    values = [sum(split[net][0].values()) for net in nets]
    empty = [net for net, farads in zip(nets, values) if farads <= 0]
    if empty:
        raise NetlistError(f"{path}: no capacitor on {', '.join(empty)} once floating nets are left out")

    floating_note(netlist)
    mean = sum(values) / len(values)
    print(f"{'net':<10} {'C (fF)':>8} {'from mean':>10} {'ground':>8} {'static':>8} {'switching':>10}")
    for net, farads in zip(nets, values):
        classes = split[net][0]
        print(f"{net:<10} {farads:8.3f} {100 * (farads / mean - 1):+9.1f}% "
              f"{classes['ground']:8.3f} {classes['static']:8.3f} {classes['switching']:10.3f}")

    if detail:
        print("partners (fF), largest first")
        for net in nets:
            partners = sorted(split[net][1].items(), key=lambda item: -item[1])
            text = ", ".join(f"{partner} {farads:.3f}" for partner, farads in partners)
            print(f"  {net}: {text}")

    spread = max(values) / min(values) - 1
    deviation = max(abs(farads / mean - 1) for farads in values)
    print(f"largest {max(values):.3f} fF, smallest {min(values):.3f} fF, mean {mean:.3f} fF")
    print(f"spread (largest over smallest) {100 * spread:.1f}%, "
          f"largest deviation from the mean {100 * deviation:.1f}%")

    # each class on its own, largest less smallest over the mean total
    print(f"{'partner':<10} {'largest':>8} {'smallest':>9} {'difference':>11} {'of mean C':>10}")
    worst = 0.0
    for name in CLASSES:
        shares = [split[net][0][name] for net in nets]
        difference = max(shares) - min(shares)
        worst = max(worst, difference / mean)
        print(f"{name:<10} {max(shares):8.3f} {min(shares):9.3f} {difference:11.3f} "
              f"{100 * difference / mean:9.1f}%")

    passed = spread <= tolerance / 100 and worst <= tolerance / 100
    print(f"{'PASS' if passed else 'FAIL'}  spread {100 * spread:.1f}%, largest partner difference "
          f"{100 * worst:.1f}% of the mean, {'within' if passed else 'over'} {tolerance:g}% "
          f"on {len(nets)} nets")
    return passed


def totals(paths, ground):
    print(f"{'cell':<12} {'capacitors':>10} {'all (fF)':>10} {'floating nets':>14} "
          f"{'on them (fF)':>13} {'wiring (fF)':>12}")
    for path in paths:
        netlist = Netlist(path, ground)
        everything = netlist.wiring()
        wiring = netlist.wiring(floating=False)
        print(f"{netlist.name:<12} {len(netlist.capacitors):>10} {everything:10.1f} "
              f"{len(netlist.floating):>14} {everything - wiring:13.1f} {wiring:12.1f}")
    print(f"wiring leaves out every capacitor on a floating net, one tied to ground "
          f"only through {FLOAT_TIE:g} ohm or more")


def names(text):
    return [name.strip().lower() for name in text.split(",") if name.strip()]


def main(arguments):
    parser = argparse.ArgumentParser(description="Wire capacitance of named nets in an extracted netlist")
    parser.add_argument("netlist", nargs="+")
    parser.add_argument("--nets", help="comma-separated net names (default: the ring's n0 to n20)")
    parser.add_argument("--tolerance", type=float, default=10.0,
                        help="largest allowed spread, largest over smallest less one, and largest "
                             "difference of one partner class over the mean, in %% (default 10)")
    parser.add_argument("--ground", default=",".join(GROUND), help="nets counted as ground")
    parser.add_argument("--static", default=",".join(STATIC), help="nets counted as static")
    parser.add_argument("--detail", action="store_true", help="list every partner of each net")
    parser.add_argument("--total", action="store_true",
                        help="print each netlist's wiring total with and without floating nets")
    options = parser.parse_args(arguments)

    ground, static = set(names(options.ground)), set(names(options.static)) - set(names(options.ground))
    try:
        if options.total:
            totals(options.netlist, ground)
            return 0
    except NetlistError as error:
        print(f"FAIL  {error}")
        return 2

    if len(options.netlist) != 1:
        print("FAIL  one netlist at a time, unless --total is given", file=sys.stderr)
        return 2
    nets = [net.strip() for net in options.nets.split(",")] if options.nets else RING_NETS
    if len(nets) < 2 or not all(nets):
        print("FAIL  --nets needs at least two net names", file=sys.stderr)
        return 2
    if options.tolerance < 0:
        print("FAIL  --tolerance must not be negative", file=sys.stderr)
        return 2

    try:
        passed = report(options.netlist[0], nets, options.tolerance, ground, static, options.detail)
    except NetlistError as error:
        print(f"FAIL  {error}")
        return 2
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
