# ---------------------------------------------------------------------------
# test_lane_cost.py : lane cost variants and block split
# ---------------------------------------------------------------------------
import math
import re

import pytest

import lane_cost
from freda import spice, tx

RX_TEXT = lane_cost.RX_SP.read_text()


def _rx_block():
    match = re.search(r"(?ms)^\.subckt rx .*?^\.ends rx$", RX_TEXT)
    assert match, "rx.sp holds no rx subcircuit"
    return match[0].splitlines()


def _expected(variant, instances):
    lines = [line for line in _rx_block() if line.split()[:1] not in [[name] for name in instances]]
    lines[0] = lines[0].replace(".subckt rx ", f".subckt {variant} ", 1)
    lines[-1] = f".ends {variant}"
    return lines


# ---------------------------------------------------------------------------
# rx variants
# ---------------------------------------------------------------------------
def test_no_replica_drops_the_replica_instance_only():
    text = lane_cost.variant_text(RX_TEXT, "rx_no_replica", lane_cost.DROPPED["no_replica"])
    assert text.splitlines() == _expected("rx_no_replica", ["Xreplica"])
    assert len(text.splitlines()) == len(_rx_block()) - 1


def test_no_demux_drops_both_demultiplexer_instances_only():
    text = lane_cost.variant_text(RX_TEXT, "rx_no_demux", lane_cost.DROPPED["no_demux"])
    assert text.splitlines() == _expected("rx_no_demux", ["Xeven", "Xodd"])
    assert len(text.splitlines()) == len(_rx_block()) - 2
    assert "Xreplica" in text and "Xfront" in text


def test_a_continued_instance_is_dropped_whole():
    text = "\n".join([".subckt rx a b vss", "Xeven a b", "+ vss demux4", "Xodd b a vss demux4",
                      "Ckeep a vss 1f", ".ends rx", ""])
    variant = lane_cost.variant_text(text, "rx_no_demux", {"demux4": 2})
    assert variant.splitlines() == [".subckt rx_no_demux a b vss", "Ckeep a vss 1f", ".ends rx_no_demux"]


def test_a_slice_without_the_blocks_is_refused():
    garbled = "\n".join(line for line in RX_TEXT.splitlines() if not line.startswith(("Xreplica", "Xodd")))
    with pytest.raises(ValueError):
        lane_cost.variant_text(garbled, "rx_no_replica", lane_cost.DROPPED["no_replica"])
    with pytest.raises(ValueError):
        lane_cost.variant_text(garbled, "rx_no_demux", lane_cost.DROPPED["no_demux"])
    with pytest.raises(ValueError):
        lane_cost.variant_text(RX_TEXT.replace(".subckt rx ", ".subckt rx_main "), "rx_no_demux",
                               lane_cost.DROPPED["no_demux"])


def test_undriven_outputs_are_the_dropped_blocks_outputs():
    no_replica = lane_cost.variant_text(RX_TEXT, "rx_no_replica", lane_cost.DROPPED["no_replica"])
    no_demux = lane_cost.variant_text(RX_TEXT, "rx_no_demux", lane_cost.DROPPED["no_demux"])
    assert lane_cost.undriven(no_replica) == ["vote"]
    assert lane_cost.undriven(no_demux) == [f"din{bit}" for bit in range(8)] + [f"err{bit}" for bit in range(8)]
    assert lane_cost.undriven(lane_cost.variant_text(RX_TEXT, "rx_same", {})) == []


def test_keepers_follow_the_instance_nets():
    variant = "\n".join([".subckt rx_cut a b out vss", "Xkeep a b vss cell", "Cw_out out vss 1f", ".ends rx_cut", ""])
    assert lane_cost.keepers(variant, ["Xrx pa pb", "+ q 0 rx_cut"]) == [f"Rkeep_q q 0 {lane_cost.KEEPER}"]
    with pytest.raises(ValueError):
        lane_cost.keepers(variant, ["Xrx pa pb 0 rx_cut"])


def test_an_inner_net_left_floating_is_refused():
    variant = "\n".join([".subckt rx_cut a vss", "Xkeep a mid vss cell", "Cw_inner inner vss 1f", ".ends rx_cut", ""])
    with pytest.raises(ValueError):
        lane_cost.undriven(variant)


def test_variant_deck_includes_its_rx_after_the_slice(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.sp"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.sp"))
    bias = {f"node_{node}": 0.3 for node in lane_cost.lane.views.LOOP_NODES}
    stimulus = tx.stimulus(lane_cost.BITS, lead_in=lane_cost.lane.LEAD_IN)
    whole = lane_cost.variant_deck("whole", stimulus, bias, tmp_path).splitlines()
    deck = lane_cost.variant_deck("no_replica", stimulus, bias, tmp_path).splitlines()

    rx = deck.index(f".include {lane_cost.RX_SP}")
    assert deck[rx + 1] == ".include rx_no_replica.sp"
    assert (tmp_path / "rx_no_replica.sp").read_text().startswith(".subckt rx_no_replica ")
    keeper = deck.index(f"Rkeep_vote vote 0 {lane_cost.KEEPER}")
    assert deck[keeper - 1] == "* undriven slice outputs"
    kept = deck[rx + 2:keeper - 2] + deck[keeper + 1:]
    assert [line.replace("rx_no_replica", "rx") for line in kept] == \
        [line.replace("lane_cost_whole", "lane_cost_no_replica") for line in whole[rx + 1:]]


# ---------------------------------------------------------------------------
# split
# ---------------------------------------------------------------------------
COSTS = {"whole": (40.0, 1.00), "no_replica": (35.0, 0.70), "no_demux": (38.0, 0.80), "front": (20.0, 0.40)}


def test_split_gives_each_block_its_share():
    parts = lane_cost.split(COSTS)
    assert parts == pytest.approx({"front": 0.40, "demux": 0.20, "replica": 0.30, "rest": 0.10})


def test_split_refuses_a_missing_or_garbled_figure():
    with pytest.raises(spice.SimulationError):
        lane_cost.split({name: cost for name, cost in COSTS.items() if name != "no_demux"})
    with pytest.raises(spice.SimulationError):
        lane_cost.split(COSTS | {"front": (20.0, math.nan)})
    with pytest.raises(spice.SimulationError):
        lane_cost.split(COSTS | {"whole": (40.0,)})


def test_a_run_without_its_log_is_refused(tmp_path):
    with pytest.raises(spice.SimulationError):
        lane_cost.run_costs(tmp_path)
