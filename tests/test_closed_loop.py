# ============================================================================
# test_closed_loop.py    set state, top subcircuit and reference placement
# ============================================================================

import numpy as np
import pytest

from benches import closed_loop as loop


# ----------------------------------------------------------------------------
# Reference placement
# ----------------------------------------------------------------------------

def test_reference_start_gives_the_mean_lag():
    edges = 5e-9 + 4e-9 * np.arange(12) + 1e-12 * np.arange(12) ** 2
    first = loop.reference_start(edges, 30e-12)
    reference = first + loop.PERIOD * np.arange(12)
    lags = edges[1:11] - reference[1:11]
    assert np.mean(lags) == pytest.approx(30e-12, abs=1e-15)


def test_reference_start_leaves_out_the_first_and_last_edge():
    edges = 5e-9 + 4e-9 * np.arange(7)
    edges[0] -= 1e-9
    edges[-1] += 1e-9
    assert loop.reference_start(edges, 0.0) == pytest.approx(5e-9, abs=1e-15)


def test_first_edge_scales_with_the_ring():
    start = loop.Start(following=1.5e-9, ring=1 / 6.06e9, voltage=0.3, state=None, seconds=0, span=16e-9)
    assert start.first_edge(6.0e9) == pytest.approx(1.5e-9 * 6.06 / 6.0, rel=1e-12)


# ----------------------------------------------------------------------------
# Set state from the power-up run
# ----------------------------------------------------------------------------

def state_text(extra=()):
    lines = ["* Intermediate Transient Solution", ".ic v(vdd) = 0.7", ".ic v(frac_level) = 0",
             ".ic v(xdut.vctrl) = 0.33", ".ic v(xdut.xlpf.zero) = 0.33", ".ic v(fb) = 0.0001",
             ".ic v(n.xdut.nmband4bp#t) = 25"]
    lines += [f".ic v(xdut.xpcount.node{index}) = {0.7 * (index % 2)}" for index in range(120)]
    lines += [f".ic v({node}) = 0.35" for node in loop.PINNED_NETS if node != "fb"]
    lines += [".ic v(clk) = 0.7"]
    return "\n".join(lines + list(extra)) + "\n"


def test_set_state_keeps_the_top_nodes(tmp_path):
    source = tmp_path / "power_up.ic"
    source.write_text(state_text())
    kept = loop.set_state(source, tmp_path, "state").read_text()
    assert ".ic v(xdut.xpcount.node7)=0.7" in kept
    assert ".ic v(fb)=0.0001" in kept
    assert ".ic v(xdut.xvco.ring1)=0.35" in kept
    for dropped in ("v(vdd)", "frac_level", "v(xdut.vctrl)", "xlpf.zero", "#t"):
        assert dropped not in kept


def test_set_state_pins_only_the_logic(tmp_path):
    source = tmp_path / "power_up.ic"
    source.write_text(state_text([".ic v(xdut.xcp.hold) = 0.4", ".ic v(xdut.xpfd.state) = 0.7"]))
    kept = loop.set_state(source, tmp_path, "state", loop.PINNED, loop.PINNED_NETS).read_text()
    assert ".ic v(xdut.xpfd.state)=0.7" in kept and ".ic v(xdut.xvco.ring3)=0.35" in kept
    assert "xcp.hold" not in kept and "xvco.ring1_" not in kept


def test_set_state_needs_every_pinned_net(tmp_path):
    source = tmp_path / "power_up.ic"
    source.write_text(state_text().replace(".ic v(xdut.presc_out) = 0.35\n", ""))
    with pytest.raises(loop.RunError):
        loop.set_state(source, tmp_path, "state", loop.PINNED, loop.PINNED_NETS)
    source.write_text(state_text().replace(".ic v(pclk) = 0.35\n", ""))
    with pytest.raises(loop.RunError):
        loop.set_state(source, tmp_path, "state")


def test_set_state_refuses_a_short_or_missing_file(tmp_path):
    source = tmp_path / "power_up.ic"
    source.write_text(".ic v(xdut.a) = 0.1\n")
    with pytest.raises(loop.RunError):
        loop.set_state(source, tmp_path, "state")
    with pytest.raises(loop.RunError):
        loop.set_state(tmp_path / "absent.ic", tmp_path, "state")


def test_set_state_refuses_a_garbled_value(tmp_path):
    source = tmp_path / "power_up.ic"
    source.write_text(state_text([".ic v(xdut.xpcount.bad) = nonsense"]))
    with pytest.raises(ValueError):
        loop.set_state(source, tmp_path, "state")


# ----------------------------------------------------------------------------
# Top subcircuit
# ----------------------------------------------------------------------------

EXPORT = """* demtic.spice: generated
.subckt demtic vdd vss ref
xvco vdd vss ref vco
.ends

* expanding   symbol:  vco.sym # of pins=3
.subckt vco vdd vss vctrl
NM1 vctrl vdd vss vss nmos_lvt nfin=2 m=1
.ends
"""


def test_top_subckt_alone(tmp_path, monkeypatch):
    export = tmp_path / "demtic.spice"
    export.write_text(EXPORT)
    monkeypatch.setattr(loop, "TOP", export)
    text = loop.top_subckt(tmp_path / "run").read_text()
    assert ".subckt demtic" in text and "xvco" in text
    assert ".subckt vco" not in text and "NM1" not in text


def test_top_subckt_missing(tmp_path, monkeypatch):
    monkeypatch.setattr(loop, "TOP", tmp_path / "absent.spice")
    with pytest.raises(loop.RunError):
        loop.top_subckt(tmp_path / "run")
    export = tmp_path / "other.spice"
    export.write_text(".subckt other a\n.ends\n")
    monkeypatch.setattr(loop, "TOP", export)
    with pytest.raises(loop.RunError):
        loop.top_subckt(tmp_path / "run")
