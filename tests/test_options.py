# Lever options in the core at tt
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from outputtanksizer import core, design_file, kit, levers, netlist, spice

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"
CORNER = "tt"
BAND = 7
F_BP1 = 125e6
OPTIONS = {"cross_lines": "lines", "cm_sense": "sense_m150", "split": "split_074"}

# The netlists are symmetric and a gate draws no DC current, so offsets and gate drops stay within a few
# microvolts at tt. The PMOS reference of the I_Q lines is a diode, so vdd - v(iqp) is its V_SG at I_Q (0.67 V at tt).
OFFSET_MV = 1.0
GATE_DROP_MV = 1.0
VSG_RANGE = (0.4, 0.9)

# a single op and one AC point at the band-7 centre
CONTROL = """
.option rshunt=1e12

.control
op
{op}
ac lin 1 {frequency:g} {frequency:g}
let gain = mag((v(outp) - v(outn)) / (v(inp) - v(inn)))
echo "gain = $&gain"
.endc
.end
"""
COMMON = {"idd_ma": "-i(vdd) * 1e3",
          "offset_a_mv": "(v(outp) - v(outn)) * 1e3",
          "offset_b_mv": "(v(xdut.bp) - v(xdut.bn)) * 1e3"}
LINES = {"vsg_qp": "v(vdd) - v(iqp)", "vgs_qn": "v(iqn)"}
GATES = ("xa_qnp", "xa_qnn", "xb_qnp", "xb_qnn")

# a check run in a patched copy, whose figures come back as JSON
IN_COPY = """
import json, sys
sys.path.insert(0, sys.argv[1])
import outputtanksizer, test_options
figures = test_options.simulate(sys.argv[2], sys.argv[3])
print(json.dumps({"package": outputtanksizer.__file__, "figures": figures}))
"""


def variant(name):
    """The lever's design as levers builds it, with the design's own unit capacitance kept."""
    design = design_file.load()
    caps = {"ca_on": design["unit"]["cap_a_ff"], "cb_on": design["unit"]["cap_b_ff"]}
    return levers.variant(design, name, levers.read_levers(), {levers.BASELINE: caps, name: caps})


def figure_lines(design):
    expressions = dict(COMMON)
    if "cross" in design["core"]["bias"]:
        expressions.update(LINES)
        for number in range(1, 8):
            for gate in GATES:
                expressions[f"drop_{number}_{gate}_mv"] = f"(v(xdut.xu{number}.lqn) - v(xdut.xu{number}.{gate})) * 1e3"
    lines = []
    for name, expression in expressions.items():
        lines.append(f"let {name} = {expression}")
        lines.append(f'echo "{name} = $&{name}"')
    return "\n".join(lines), tuple(expressions) + ("gain",)


def deck(option):
    design, _ = variant(OPTIONS[option])
    cells = core.cells(design)
    op, expected = figure_lines(design)

    # keep the sources and the DUT of the ac bench and replace its analyses
    sources = core.bench(design, "ac").split("\n* a 1 Tohm", 1)[0]
    bench = sources + CONTROL.format(op=op, frequency=BAND * F_BP1)
    corner = kit.corner(CORNER)
    header = kit.header(corner) + f".param band={BAND}\n"
    text = netlist.simulation_deck(f"{option} option of bpamp at {CORNER}, band {BAND}", corner, cells, bench,
                                   header)
    return text, expected


def simulate(option, folder):
    text, expected = deck(option)
    return spice.run(text, folder, expected, name=option)


def misses(option, figures):
    """Limits that the figures of one option break, as text."""
    found = []
    for key in ("offset_a_mv", "offset_b_mv"):
        if abs(figures[key]) > OFFSET_MV:
            found.append(f"{key} {figures[key]:.3g} beyond {OFFSET_MV} mV")
    if option in ("cross_lines", "cm_sense"):
        if not VSG_RANGE[0] <= figures["vsg_qp"] <= VSG_RANGE[1]:
            found.append(f"vsg_qp {figures['vsg_qp']:.4g} V outside {VSG_RANGE}")
        drops = {key: value for key, value in figures.items() if key.startswith("drop_")}
        beyond = [key for key, value in drops.items() if abs(value) > GATE_DROP_MV]
        if beyond:
            worst = max(beyond, key=lambda key: abs(drops[key]))
            found.append(f"drop of {len(beyond)} cross gates beyond {GATE_DROP_MV} mV, "
                         f"{worst} {drops[worst]:.3g}")
    return found


def show(label, figures):
    drops = [value for key, value in figures.items() if key.startswith("drop_")]
    text = " ".join(f"{key} {value:.4g}" for key, value in figures.items() if not key.startswith("drop_"))
    if drops:
        text += f" largest gate drop {max(drops, key=abs):.4g} mV"
    print(f"{label}: {text}")


@pytest.fixture(scope="module")
def right(tmp_path_factory):
    folder = tmp_path_factory.mktemp("options")
    print(f"running {', '.join(OPTIONS)} at {CORNER}, band {BAND}")
    jobs = [(option, *deck(option)) for option in OPTIONS]
    figures = spice.run_many(jobs, folder, workers=len(jobs))
    for option in OPTIONS:
        show(f"{option} ({OPTIONS[option]})", figures[option])
    return figures


# rendered options

@pytest.mark.parametrize("option", OPTIONS)
def test_levers_build_the_option(option):
    design, cand = variant(OPTIONS[option])
    text = core.cells(design)
    sizes = cand["sizes"]
    if option == "cross_lines":
        assert "cross_lines" in sizes and "cm_sense" not in sizes
        assert " iqn iqp " in text and "XMrqp iqp iqp vdd vdd sg13_lv_pmos" in text
        assert "XMv1 off xa_qnp off vdd sg13_lv_pmos" in text
    elif option == "cm_sense":
        assert "cm_sense" in sizes
        assert ".subckt load_ab qnp qnn qpp qpn sn sp outp outn vdd vss" in text
        assert "XMc4 outp qpn vdd vdd sg13_lv_pmos" in text
    else:
        assert "gm2" in sizes and ".subckt gm_ab2" in text and ".subckt load_ab_b" in text
        assert " iqn iqp " not in text


# right netlists

@pytest.mark.parametrize("option", OPTIONS)
def test_option_is_balanced(right, option):
    figures = right[option]
    assert abs(figures["offset_a_mv"]) < OFFSET_MV
    assert abs(figures["offset_b_mv"]) < OFFSET_MV
    assert figures["idd_ma"] > 0 and figures["gain"] > 0


@pytest.mark.parametrize("option", ["cross_lines", "cm_sense"])
def test_cross_lines_hold_their_levels(right, option):
    figures = right[option]
    assert VSG_RANGE[0] <= figures["vsg_qp"] <= VSG_RANGE[1]
    assert VSG_RANGE[0] <= figures["vgs_qn"] <= VSG_RANGE[1]
    drops = {key: value for key, value in figures.items() if key.startswith("drop_")}
    assert len(drops) == 7 * len(GATES)
    assert max(abs(value) for value in drops.values()) < GATE_DROP_MV
    assert misses(option, figures) == []


# planted bugs

def project_copy(root, patch):
    for name in ("outputtanksizer", "design", "signoff", "targets"):
        shutil.copytree(ROOT / name, root / name, ignore=shutil.ignore_patterns("__pycache__"))
    (root / "build").mkdir()
    (root / "build" / "gmid").symlink_to(ROOT / "build" / "gmid")
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=root, check=True, capture_output=True)
    return root


def checked_in_copy(tmp_path, patch, option):
    root = project_copy(tmp_path / "project", patch)
    print(f"running {option} in {root} with {patch.name}")
    environment = {**os.environ, "PYTHONPATH": str(root)}
    result = subprocess.run([sys.executable, "-c", IN_COPY, str(ROOT / "tests"), option, str(tmp_path / "run")],
                            cwd=root, env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr[-2000:]
    record = json.loads(result.stdout.strip().splitlines()[-1])
    assert Path(record["package"]).is_relative_to(root)
    show(f"{option} with {patch.name}", record["figures"])
    return record["figures"]


@pytest.mark.parametrize("patch, option, figure", [
    ("survivor_xmrqp.patch", "cross_lines", "vsg_qp"),
    ("survivor_xmv.patch", "cross_lines", "drop of"),
    ("survivor_xmc4.patch", "cm_sense", "offset_"),
])
def test_swapped_device_is_caught(tmp_path, right, patch, option, figure):
    assert misses(option, right[option]) == []
    found = misses(option, checked_in_copy(tmp_path, FAULTS / patch, option))
    print("\n".join(found))
    assert any(miss.startswith(figure) for miss in found)
