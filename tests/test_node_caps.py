"""Node capacitance table from an extracted netlist"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

from node_caps import NetlistError, net_caps, node_table, worst_pair  # noqa: E402


def netlist(slow_extra=0.0, fast_extra=0.0, stage=3):
    """Every ring node 8 fF and every tap net 10 fF to VSS, with extra on one pair."""
    lines = ["* core, extracted", ".subckt core S0 F0 VDD VSS"]
    for k in range(7):
        lines.append(f"Cs{k} S{k} VSS {8 + (slow_extra if k == stage else 0)}f")
        lines.append(f"Cf{k} F{k} VSS {8e-15 + (fast_extra * 1e-15 if k == stage else 0):.4e}")
        lines.append(f"Ca{k} AS{k} VSS 10f")
        lines.append(f"Cb{k} af{k} VSS 0.01p")
    lines.append("Cc S1 F1 0.5f")
    lines.append(".ends")
    return lines


def test_sums_every_capacitor_at_both_ends():
    totals = net_caps(netlist())
    assert totals["s0"] == pytest.approx(8.0)
    assert totals["af2"] == pytest.approx(10.0)
    assert totals["s1"] == pytest.approx(8.5)
    assert totals["f1"] == pytest.approx(8.5)
    assert totals["vss"] == pytest.approx(7 * 36.0)


def test_table_gives_slow_minus_fast():
    rows = node_table(net_caps(netlist(slow_extra=0.4)))
    assert rows[3][:2] == ("S3", pytest.approx(8.4))
    assert rows[3][4] == pytest.approx(0.4)
    assert rows[7][0] == "AS0" and rows[7][4] == pytest.approx(0.0)


@pytest.mark.parametrize("slow, fast, sign", [(0.7, 0.0, 1), (0.0, 0.7, -1)])
def test_worst_pair_either_sign(slow, fast, sign):
    rows = node_table(net_caps(netlist(slow_extra=slow, fast_extra=fast, stage=5)))
    worst = worst_pair(rows, "S")
    assert worst[0] == "S5"
    assert worst[4] == pytest.approx(sign * 0.7)


def test_worst_pair_picks_larger_of_two():
    lines = netlist(slow_extra=0.2, stage=1) + ["Cx F4 VSS 0.6f"]
    worst = worst_pair(node_table(net_caps(lines)), "S")
    assert worst[0] == "S4" and worst[4] == pytest.approx(-0.6)


def test_missing_node_fails():
    lines = [line for line in netlist() if not line.startswith("Cf6")]
    with pytest.raises(NetlistError, match="(?i)f6"):
        node_table(net_caps(lines))


@pytest.mark.parametrize("bad", ["Cbad S0 VSS", "Cbad S0 VSS 8q", "Cbad S0 VSS eight"])
def test_garbled_capacitor_fails(bad):
    with pytest.raises(NetlistError):
        net_caps(netlist() + [bad])


def test_empty_netlist_fails():
    with pytest.raises(NetlistError):
        net_caps(["* nothing here", ".end"])
