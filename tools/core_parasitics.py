#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# core_parasitics.py  budget figures of the extracted integrator core
# ----------------------------------------------------------------------------
"""Usage: core_parasitics.py EXTRACTED

Reads a flat extracted netlist of csd_int2_core and prints the drawn core's
budget figures as name = value lines, in fF. On a copy whose small couplings
tools/lump_couplings.py moved to ground, every net keeps its capacitance,
but the symmetry figure sees only the couplings that the copy still holds.
"""

import re
import sys

SUBCKT = "csd_int2_core"

ARRAYS = ["x1", "in", "z1", "za", "zb"]

SWITCHING = re.compile(
    r"^(phi[12]d?b?|rst|rstb|phi[12]d?_n?par(_b)?|(dac|z1|za|zb)_(un)?sel(_b)?[0-7])$")


def fail(path, message):
    sys.exit(f"core_parasitics: {path}: {message}")


def read(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        fail(path, error.strerror)

    # join continuation lines
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))

    ports, couplings, inside, closed = None, {}, False, False
    for number, line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if len(fields) < 2 or fields[1] != SUBCKT:
                fail(path, f"line {number}: subcircuit is not {SUBCKT}")
            ports = fields[2:]
            inside = True
            continue
        if keyword == ".ends":
            closed = inside
            inside = False
            continue
        if not inside or keyword[0] != "c":
            continue
        if len(fields) != 4:
            fail(path, f"line {number}: a capacitor needs two nets and a value")
        first, second = fields[1], fields[2]
        try:
            value = float(fields[3]) * 1e15
        except ValueError:
            fail(path, f"line {number}: unreadable capacitance '{fields[3]}'")
        if first == second:
            continue
        key = tuple(sorted((first, second)))
        couplings[key] = couplings.get(key, 0.0) + value

    if ports is None:
        fail(path, f"no .subckt {SUBCKT}")
    if not closed:
        fail(path, f"no .ends, the netlist is truncated")
    if not couplings:
        fail(path, "no capacitors, the netlist holds no extraction")
    return ports, couplings


def main(argv):
    if len(argv) != 2:
        sys.exit(__doc__.strip().splitlines()[0])
    path = argv[1]
    ports, couplings = read(path)

    # capacitance seen by each net
    neighbours = {}
    for (first, second), value in couplings.items():
        neighbours.setdefault(first, {})[second] = value
        neighbours.setdefault(second, {})[first] = value

    twins = [("sump", "sumn"), ("ap", "an"), ("fbp", "fbn")]
    twins += [(f"{array}_topp", f"{array}_topn") for array in ARRAYS]
    twins += [(f"{array}_p{k}", f"{array}_n{k}") for array in ("za", "zb") for k in range(8)]
    required = [net for pair in twins for net in pair] + ["cmc"]
    missing = [net for net in required if net not in neighbours]
    if missing:
        fail(path, "nets absent: " + " ".join(missing))

    def total(nets):
        return sum(value for net in nets for other, value in neighbours[net].items() if other not in nets)

    # outputs and summing nodes
    output = {side: total((f"a{side}", f"fb{side}")) for side in "pn"}
    summing = {side: total((f"sum{side}",)) for side in "pn"}

    # coupling from each switching net to a p net against its n twin
    switching = [net for net in ports if SWITCHING.match(net)]
    if len(switching) < 26:
        fail(path, f"only {len(switching)} switching ports found")
    worst = (0.0, "", "")
    for net in switching:
        for p_net, n_net in twins:
            p_value = neighbours[p_net].get(net, 0.0)
            n_value = neighbours[n_net].get(net, 0.0)
            if abs(p_value - n_value) > worst[0]:
                worst = (abs(p_value - n_value), net, p_net)

    # coupling of each par-gated phase against its npar twin into the nets
    # that both parities share
    parity = (0.0, "", "")
    for phase in ("phi1", "phi2", "phi2d"):
        for suffix in ("", "_b"):
            first, second = f"{phase}_par{suffix}", f"{phase}_npar{suffix}"
            for net in ("cmc", "sump", "sumn", "ap", "an", "fbp", "fbn"):
                difference = abs(neighbours[net].get(first, 0.0) - neighbours[net].get(second, 0.0))
                if difference > parity[0]:
                    parity = (difference, first, net)

    # largest coupling of an output into the other side's plates
    cross = {}
    for side, other in (("p", "n"), ("n", "p")):
        plates = [f"{array}_{other}{k}" for array in ("za", "zb") for k in range(8)]
        cross[side] = sum(neighbours[f"a{side}"].get(plate, 0.0) for plate in plates)

    figures = [
        ("output_cap_ff", max(output.values())),
        ("sum_cap_ff", max(summing.values())),
        ("symmetry_ff", worst[0]),
        ("parity_ff", parity[0]),
        ("ap_fbp_cap_ff", output["p"]),
        ("an_fbn_cap_ff", output["n"]),
        ("sump_cap_ff", summing["p"]),
        ("sumn_cap_ff", summing["n"]),
        ("sump_vss_ff", neighbours["sump"].get("vss", 0.0)),
        ("sumn_vss_ff", neighbours["sumn"].get("vss", 0.0)),
        ("ap_to_n_plates_ff", cross["p"]),
        ("an_to_p_plates_ff", cross["n"]),
        ("capacitors", len(couplings)),
    ]
    for name, value in figures:
        print(f"{name:20s} = {value}" if isinstance(value, int) else f"{name:20s} = {value:.4g}")
    if worst[1]:
        print(f"# symmetry_ff from {worst[1]} to {worst[2]} and its twin")
    if parity[1]:
        print(f"# parity_ff from {parity[1]} to {parity[2]} against its npar twin")


if __name__ == "__main__":
    main(sys.argv)
