#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# lump_couplings.py  small coupling capacitors of an extraction to ground
# ----------------------------------------------------------------------------
"""Usage: lump_couplings.py EXTRACTED OUT GROUND MIN_FF

Copies a flat extracted subcircuit and replaces every coupling capacitor
under MIN_FF between two nets other than GROUND by one capacitor of the same
value from each of the two nets to GROUND. The total capacitance on every net
stays the same, and the matrix of a simulation loses the off-diagonal entries
of the small couplings.
"""

import os
import sys


def fail(message):
    sys.exit(f"lump_couplings: {message}")


def capacitance(token, path, number):
    try:
        return float(token)
    except ValueError:
        fail(f"{path}:{number}: unreadable capacitance '{token}'")


def main(argv):
    if len(argv) != 5:
        fail(__doc__.strip().splitlines()[0])
    source, target, ground, limit_ff = argv[1], argv[2], argv[3], argv[4]
    try:
        limit = float(limit_ff) * 1e-15
    except ValueError:
        fail(f"MIN_FF '{limit_ff}' is not a number")
    try:
        with open(source) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        fail(f"{source}: {error.strerror}")
    if not any(line.lower().startswith(".subckt") for line in lines) or \
       not any(line.lower().startswith(".ends") for line in lines):
        fail(f"{source}: no complete .subckt, the extraction is truncated")

    # split the couplings
    kept, lumped, total_in, total_out, count, capacitors = [], {}, 0.0, 0.0, 0, 0
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0][0] not in "Cc":
            kept.append(line)
            continue
        if len(fields) != 4:
            fail(f"{source}:{number}: a capacitor needs two nets and a value: '{line}'")
        name, first, second, value = fields[0], fields[1], fields[2], capacitance(fields[3], source, number)
        total_in += value
        capacitors += 1
        if value >= limit or ground in (first, second) or first == second:
            kept.append(line)
            total_out += value
            continue
        for net in (first, second):
            lumped[net] = lumped.get(net, 0.0) + value
            total_out += value
        count += 1

    # ground capacitors before .ends
    end = max(i for i, line in enumerate(kept) if line.lower().startswith(".ends"))
    added = [f"Clump{i} {net} {ground} {value:.6g}" for i, (net, value) in enumerate(sorted(lumped.items()))]
    header = f"* {count} couplings under {limit_ff} fF lumped to {ground} by tools/lump_couplings.py"
    result = [kept[0], header] + kept[1:end] + added + kept[end:]

    temporary = target + ".part"
    with open(temporary, "w") as handle:
        handle.write("\n".join(result) + "\n")
    os.replace(temporary, target)
    print(f"lump_couplings: {capacitors} capacitors in, {capacitors - count + len(added)} out, "
          f"{count} couplings lumped, {total_in * 1e15:.0f} fF in, {total_out * 1e15:.0f} fF out, {target}")


if __name__ == "__main__":
    main(sys.argv)
