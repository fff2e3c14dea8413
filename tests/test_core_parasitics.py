# ----------------------------------------------------------------------------
# test_core_parasitics.py  budget figures of the drawn core's extraction
# ----------------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

TOOL = os.path.join(os.path.dirname(__file__), "..", "tools", "core_parasitics.py")
TOOLS = os.path.join(os.path.dirname(__file__), "..", "tools")

SWITCHING = ["phi1", "phi1b", "phi2", "phi2b", "phi1d", "phi1db", "phi2d", "phi2db", "rst", "rstb"]
SWITCHING += [f"{array}_{kind}{k}" for array in ("dac", "z1") for kind in ("sel", "sel_b") for k in range(8)]
SWITCHING += [f"{phase}_{parity}{suffix}" for phase in ("phi1", "phi2", "phi2d")
              for parity in ("par", "npar") for suffix in ("", "_b")]
TWINS = [("sump", "sumn"), ("ap", "an"), ("fbp", "fbn")]
TWINS += [(f"{array}_topp", f"{array}_topn") for array in ("x1", "in", "z1", "za", "zb")]
TWINS += [(f"{array}_p{k}", f"{array}_n{k}") for array in ("za", "zb") for k in range(8)]


def netlist(extra=()):
    lines = [".subckt csd_int2_core ap an fbp fbn sump sumn cmc vss " + " ".join(SWITCHING)]
    lines.append("C800 cmc vss 50e-15")
    index = 0
    for p_net, n_net in TWINS:
        for net in (p_net, n_net):
            lines.append(f"C{index} {net} vss 10e-15")
            index += 1
    lines += [
        "C900 ap fbp 5e-15",
        "C901 an fbn 5e-15",
        "C902 phi1 sump 0.5e-15",
        "C903 phi1 sumn 0.2e-15",
        "C904 phi2d za_p3 0.05e-15",
        "C905 phi2d za_n3 0.05e-15",
        "C906 phi1_par_b cmc 0.5e-15",
        "C907 phi1_npar_b cmc 0.1e-15",
    ]
    lines += list(extra)
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def run(path):
    return subprocess.run([sys.executable, TOOL, str(path)], capture_output=True, text=True)


def figures(text):
    found = {}
    for line in text.splitlines():
        if "=" in line and not line.startswith("#"):
            name, value = line.split("=")
            found[name.strip()] = float(value)
    return found


def test_budget_figures(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(netlist())
    result = run(path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)

    # ap with fbp: two 10 fF grounds, the 5 fF between them is inside
    assert found["output_cap_ff"] == pytest.approx(20.0)
    assert found["sum_cap_ff"] == pytest.approx(10.5)
    assert found["symmetry_ff"] == pytest.approx(0.3)
    assert found["parity_ff"] == pytest.approx(0.4)


def test_lumped_copy_keeps_the_capacitance(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(netlist())
    lumped = tmp_path / "lumped.spice"
    result = subprocess.run([sys.executable, os.path.join(TOOLS, "lump_couplings.py"), str(path), str(lumped), "vss", "1"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "C902" not in [line.split()[0] for line in lumped.read_text().splitlines() if line[:1] == "C"]
    full, copy = figures(run(path).stdout), figures(run(lumped).stdout)
    for name in ("output_cap_ff", "sum_cap_ff", "ap_fbp_cap_ff", "an_fbn_cap_ff", "sump_cap_ff", "sumn_cap_ff"):
        assert copy[name] == pytest.approx(full[name])

    # the lumped 0.5 and 0.2 fF couplings leave the symmetry figure
    assert full["symmetry_ff"] == pytest.approx(0.3)
    assert copy["symmetry_ff"] == pytest.approx(0.0)


@pytest.mark.parametrize("case", ["missing", "truncated", "garbled", "absent_net"])
def test_bad_netlist_stops_and_names_the_file(tmp_path, case):
    path = tmp_path / f"{case}.spice"
    text = netlist()
    if case == "truncated":
        text = text[: text.index("C900")]
    elif case == "garbled":
        text = text.replace("C900 ap fbp 5e-15", "C900 ap fbp five")
    elif case == "absent_net":
        text = "\n".join(line for line in text.splitlines() if " za_n7 " not in line) + "\n"
    if case != "missing":
        path.write_text(text)
    result = run(path)
    assert result.returncode != 0
    assert str(path) in result.stderr
