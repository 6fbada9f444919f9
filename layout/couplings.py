# Mirrored net couplings of an extraction

import argparse
import re
import sys

# Nets that swap under the comparator's mirror, as the flattened extraction names them, the side
# that inp drives first
PAIRS = [
    ("inp", "inn"),
    ("outn", "outp"),
    ("xlatch_xa", "xlatch_xb"),
    ("xlatch_oa", "xlatch_ob"),
    ("xlatch_oab", "xlatch_obb"),
    ("xlatch_n2", "xlatch_n1"),
    ("xlatch_hqb", "xlatch_hq"),
    ("cmp", "cmpb"),
]

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")


class NetlistError(Exception):
    pass


def value(text):
    """A SPICE number, with letters after the scale factor ignored as SPICE does."""
    match = NUMBER.match(text.lower())
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def lines_of(text):
    # join continuation lines
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"line {number}: continuation with nothing to continue")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:])
        elif line:
            joined.append((number, line))
    return joined


def read_couplings(text):
    """Sum the capacitors between each two nets, in fF, keyed by the sorted pair of names."""
    couplings = {}
    for number, line in lines_of(text):
        if line[0] not in "cC":
            continue
        fields = line.split()
        if len(fields) != 4 or "=" in fields[3]:
            raise NetlistError(f"line {number}: expected 'Cname a b value', read '{line}'")
        name, first, second, text_value = fields
        try:
            farads = value(text_value)
        except ValueError:
            raise NetlistError(f"line {number}: capacitance '{text_value}' is no number") from None
        if farads < 0:
            raise NetlistError(f"line {number}: negative capacitance {text_value}")
        if first == second:
            continue
        key = tuple(sorted((first, second)))
        couplings[key] = couplings.get(key, 0.0) + farads * 1e15
    if not couplings:
        raise NetlistError("no capacitors between nets")
    return couplings


def mirror_map(pairs):
    mirror = {}
    for a, b in pairs:
        mirror[a], mirror[b] = b, a
    return mirror


def neighbours(couplings, net):
    found = {}
    for (first, second), farads in couplings.items():
        if first == net:
            found[second] = farads
        elif second == net:
            found[first] = farads
    return found


def pair_table(couplings, a, b, mirror):
    """Rows (net of a, net of b, C to a, C to b) with every net coupled to either side, then the totals."""
    side_a = neighbours(couplings, a)
    side_b = neighbours(couplings, b)
    if not side_a or not side_b:
        missing = a if not side_a else b
        raise NetlistError(f"net {missing} has no capacitance in the netlist")
    rows = []
    for net in sorted(set(side_a) | {mirror.get(net, net) for net in side_b}):
        if net not in (a, b):
            twin = mirror.get(net, net)
            rows.append((net, twin, side_a.get(net, 0.0), side_b.get(twin, 0.0)))
    rows.sort(key=lambda row: -abs(row[2] - row[3]))
    total = (sum(side_a.values()), sum(side_b.values()))
    return rows, total


def largest(rows):
    return max(rows, key=lambda row: abs(row[2] - row[3])) if rows else None


def short(net, twin=None):
    name = net.removeprefix("xlatch_")
    return name if twin in (None, net) else f"{name} / {twin.removeprefix('xlatch_')}"


def report(couplings, pairs, least=0.01):
    mirror = mirror_map(pairs)
    worst = []
    out = []
    for a, b in pairs:
        rows, total = pair_table(couplings, a, b, mirror)
        out.append(f"{short(a, b)} (fF)")
        out.append(f"  {'coupled to':24s} {short(a):>8s} {short(b):>8s} {'diff':>7s}")
        for net, twin, ca, cb in rows:
            if max(ca, cb) < least:
                continue
            out.append(f"  {short(net, twin):24s} {ca:8.3f} {cb:8.3f} {ca - cb:+7.3f}")
        out.append(f"  {'total':24s} {total[0]:8.3f} {total[1]:8.3f} {total[0] - total[1]:+7.3f}")
        row = largest(rows)
        worst.append((a, b, row))
        if row:
            out.append(f"  largest mismatch {row[2] - row[3]:+.3f} fF, to {short(row[0], row[1])}")
        out.append("")
    return "\n".join(out), worst


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the couplings of mirrored nets side by side.")
    parser.add_argument("netlist", help="extracted SPICE netlist")
    parser.add_argument("--least", type=float, default=0.01, help="hide rows below this many fF on both sides")
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            couplings = read_couplings(handle.read())
        text, worst = report(couplings, PAIRS, args.least)
    except (OSError, NetlistError) as error:
        print(f"error: {args.netlist}: {error}", file=sys.stderr)
        return 1
    print(text)
    print("largest mismatch of each pair (fF)")
    for a, b, row in worst:
        if row:
            print(f"  {short(a, b):12s} {row[2] - row[3]:+7.3f}  to {short(row[0], row[1])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
