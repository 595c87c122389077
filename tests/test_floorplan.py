import os
import re
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
sys.path.insert(0, os.path.join(ROOT, "benches", "blocks"))
import floorplan  # noqa: E402
import pocket_junctions  # noqa: E402

GDS = os.path.join(ROOT, "build", "gds")
LOAD = re.compile(r"^(cw_\w+)\s+(\w+)\s+(\w+)\s+(\d+)f\b", re.M)


def committed_loads(path):
    with open(path) as handle:
        return {name: (net, int(value)) for name, net, _, value in LOAD.findall(handle.read())}


@pytest.fixture(scope="module")
def computed():
    names = [name for row in floorplan.ROWS for name in row]
    missing = [name for name in names if not os.path.isfile(os.path.join(GDS, f"{name}.gds"))]
    assert not missing, f"run make layout first, missing {missing}"
    blocks = {name: floorplan.Block(GDS, name) for name in names}
    floorplan.place(blocks)
    return {net: max(1, round(cap)) for net, (_, cap) in floorplan.loads(blocks).items()}


# WIRE LOADS AGAINST THE DRAWN PINS
def test_channel_loads_follow_floorplan(computed):
    loads = committed_loads(os.path.join(ROOT, "circuits", "pbs_channel.spice"))
    assert loads, "no wire loads in pbs_channel"
    assert {net for net, _ in loads.values()} == set(computed)
    for name, (net, value) in loads.items():
        assert name == f"cw_{net}"
        assert value == computed[net], f"{name}: {value} fF committed, {computed[net]} fF from the floorplan"


def test_stab_bench_has_channel_loads(computed):
    loads = committed_loads(os.path.join(ROOT, "benches", "stab.sp"))
    expected = {f"cw_{net}": (floorplan.STAB_NETS.get(net, net), value) for net, value in computed.items()}
    assert loads == expected


def test_every_block_net_is_placed():
    nets = floorplan.channel_nets()
    cells = {cell for pins in nets.values() for cell, _ in pins}
    assert cells == {name for row in floorplan.ROWS for name in row} | set(floorplan.UNDRAWN)
    assert ("pbs_gainnet", "fp") in nets["fp"] and ("pbs_injector", "fp") in nets["fp"]


def test_undrawn_blocks_have_estimated_loads():
    # every net from an undrawn block to a drawn one carries an estimate
    with open(os.path.join(ROOT, "circuits", "pbs_channel.spice")) as handle:
        section = handle.read().split("* WIRE LOADS OF THE UNDRAWN BLOCKS")[1].split("* WIRE LOADS\n")[0]
    estimated = {line.split()[1] for line in section.splitlines() if line.startswith("ce_")}
    drawn = {name for row in floorplan.ROWS for name in row}
    for net, pins in floorplan.channel_nets().items():
        cells = {cell for cell, _ in pins}
        if net not in ("vdd", "vss") and cells & set(floorplan.UNDRAWN) and cells & drawn:
            assert net in estimated, net


def test_missing_pin_stops(computed):
    block = floorplan.Block(GDS, "pbs_bias")
    with pytest.raises(SystemExit):
        block.pin("nokit_port")


# POCKET JUNCTIONS
NETLIST = """.subckt pbs_replica vdd vss ib fast step1 step2 step3 vbo vbn vbp
xrw rd mid grep grep sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
.ends pbs_replica
"""


def test_junction_goes_before_ends():
    text = pocket_junctions.with_junctions(NETLIST, "pbs_replica")
    lines = text.splitlines()
    assert lines[-1].startswith(".ends")
    assert lines[-2].startswith("dpocket_grep grep vdd sky130_fd_pr__model__parasitic__diode_pw2dn")
    assert "area={51.66*pockets}" in lines[-2]


def test_junction_on_absent_net_stops():
    with pytest.raises(SystemExit):
        pocket_junctions.with_junctions(NETLIST.replace("grep grep", "gx gx"), "pbs_replica")


def test_netlist_without_ends_stops():
    with pytest.raises(SystemExit):
        pocket_junctions.with_junctions(NETLIST.replace(".ends pbs_replica", ""), "pbs_replica")
