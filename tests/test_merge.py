import os
import shutil
import subprocess
from pathlib import Path

import pytest

from guitank import merge

FINGERS = """.subckt cell d g s vdd b
* four fingers, two of them written source first, the outer ones with more junction
x1 d g s b sky130_fd_pr__nfet_01v8 ad=0.825 as=1.55 pd=5.33 ps=10.62 w=5 l=0.15
x2 s g d b sky130_fd_pr__nfet_01v8 ad=0.825 as=0.825 pd=5.33 ps=5.33 w=5 l=0.15
x3 d g s b sky130_fd_pr__nfet_01v8 ad=0.825 as=0.825 pd=5.33 ps=5.33 w=5 l=0.15
x4 s g d b sky130_fd_pr__nfet_01v8 ad=1.55 as=0.825 pd=10.62 ps=5.33 w=5 l=0.15 $ a comment
* three unit chains of a switch and a long device, through private nets
xs0 d vdd n0 b sky130_fd_pr__nfet_01v8 ad=0.29 as=0.29 pd=2.58 ps=2.58 w=1 l=0.15
xl0 n0 g s b sky130_fd_pr__nfet_01v8 ad=0.29 as=0.29 pd=2.58 ps=2.58 w=1 l=8
xs1 d vdd n1 b sky130_fd_pr__nfet_01v8 ad=0.29 as=0.29 pd=2.58 ps=2.58 w=1 l=0.15
xl1 n1 g s b sky130_fd_pr__nfet_01v8 ad=0.29 as=0.29 pd=2.58 ps=2.58 w=1 l=8
xs2 n2 vdd d b sky130_fd_pr__nfet_01v8 ad=0.29 as=0.29 pd=2.58 ps=2.58 w=1 l=0.15
xl2 s g n2 b
+ sky130_fd_pr__nfet_01v8 ad=0.29 as=0.29 pd=2.58 ps=2.58 w=1 l=8
* a shorted dummy, and a dummy whose junction still loads s
xdummy s s s s sky130_fd_pr__nfet_01v8 ad=0.825 as=0 pd=5.33 ps=0 w=5 l=0.15
xedge s s s b sky130_fd_pr__nfet_01v8 ad=0.825 as=0 pd=5.33 ps=0 w=5 l=0.15
.ends cell
"""


def transistors(text):
    return [line for line in text.splitlines() if "sky130_fd_pr__" in line]


def test_parallel_fingers_become_one_instance_with_their_sums():
    text, before, after = merge.merge(FINGERS)
    assert (before, after) == (12, 4)
    fingers = [line for line in transistors(text) if " m=4" in line]
    assert len(fingers) == 1
    values = dict(token.split("=") for token in fingers[0].split()[6:])
    # x2 and x4 are turned round to drain d and source s, and the areas average to keep their sums
    assert float(values["ad"]) * 4 == pytest.approx(0.825 * 4)
    assert float(values["as"]) * 4 == pytest.approx(0.825 * 2 + 1.55 * 2)
    assert float(values["pd"]) * 4 == pytest.approx(5.33 * 4)
    assert float(values["ps"]) * 4 == pytest.approx(5.33 * 2 + 10.62 * 2)


def test_unit_chains_become_one_chain_with_their_count():
    text, _, _ = merge.merge(FINGERS)
    chains = [line for line in transistors(text) if "w=1" in line]
    assert len(chains) == 2
    assert all(line.endswith(" m=3") for line in chains)
    private = {line.split()[1] for line in chains} & {line.split()[3] for line in chains}
    assert len(private) == 1


def test_a_shorted_dummy_goes_and_a_loading_one_stays():
    text, _, _ = merge.merge(FINGERS)
    names = {line.split()[0] for line in transistors(text)}
    assert "xdummy" not in names
    assert "xedge" in names


@pytest.mark.parametrize("change", [
    ("xl2 s g n2 b", "xl2 s g n2 b\ncload n2 0 1f\nxl2b s g n2x b"),
    (".subckt cell d g s vdd b", ".subckt cell d g s vdd b n1"),
    ("xs1 d vdd n1 b", "xs1 d n1 n1 b"),
])
def test_a_net_that_anything_else_touches_is_not_private(change):
    text, _, _ = merge.merge(FINGERS.replace(*change))
    chains = [line for line in transistors(text) if "w=1" in line]
    assert not all(line.endswith(" m=3") for line in chains)


def test_different_geometry_is_not_averaged_past_the_gate_edge():
    short = """.subckt cell d g s b
x1 d g s b sky130_fd_pr__nfet_01v8 ad=0.825 as=0 pd=5.33 ps=0 w=5 l=0.15
x2 d g s b sky130_fd_pr__nfet_01v8 ad=0.825 as=0.825 pd=5.33 ps=5.33 w=5 l=0.15
x3 d g s b sky130_fd_pr__nfet_01v8 ad=0.825 as=0.825 pd=5.33 ps=5.33 w=5 l=0.15
.ends cell
"""
    text, before, after = merge.merge(short)
    assert (before, after) == (3, 2)
    assert any(line.endswith(" m=2") and "ps=5.33" in line for line in transistors(text))


def test_a_mismatch_run_keeps_the_netlist_as_drawn(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(FINGERS)
    header = tmp_path / "header.spice"
    header.write_text("* tt sample 3\n.param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0\n")
    assert merge.netlist_for_run(header, netlist, tmp_path / "run") == (netlist, None)
    header.write_text("* tt\n.param MC_MM_SWITCH=0\n")
    path, counts = merge.netlist_for_run(header, netlist, tmp_path / "run")
    assert counts == (12, 4) and path.parent == tmp_path / "run"


def test_a_header_without_the_mismatch_switch_is_refused(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param corner_factor=1\n")
    with pytest.raises(merge.MergeError):
        merge.netlist_for_run(header, tmp_path / "cells.spice", tmp_path)


def test_an_unreadable_geometry_is_refused():
    with pytest.raises(merge.MergeError):
        merge.merge(FINGERS.replace("ad=0.825 as=1.55", "ad={2*a} as=1.55"))


def test_the_merged_cell_draws_the_same_currents():
    """The cell and its merged copy side by side in one ngspice run at tt, over the gate voltage."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not library.exists():
        pytest.fail(f"no kit library at {library}")
    merged, _, _ = merge.merge(FINGERS)
    merged = merged.replace(".subckt cell ", ".subckt merged ").replace(".ends cell", ".ends merged")
    deck = f"""merged against drawn
.lib {library} tt
.option scale=1e-6
{FINGERS}
{merged}
va da 0 1.2
vb db 0 1.2
vsupply vdd 0 1.8
vg g 0 0.9
xa da g 0 vdd 0 cell
xb db g 0 vdd 0 merged
.control
dc vg 0.3 1.8 0.3
let difference = abs(i(va) - i(vb)) / abs(i(va))
let largest = vecmax(difference)
echo "largest = $&largest"
.endc
.end
"""
    result = subprocess.run(["ngspice", "-b"], input=deck, capture_output=True, text=True, timeout=120)
    lines = [line for line in result.stdout.splitlines() if line.startswith("largest = ")]
    assert result.returncode == 0 and lines, result.stdout[-2000:] + result.stderr[-2000:]
    # the two agree to the solver's convergence, far inside its reltol of 1e-3
    assert float(lines[0].split("=")[1]) < 1e-6
