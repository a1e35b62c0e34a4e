# ============================================================================
# test_ringnoise.py    known-answer tests of the ring's phase-noise measures
# ============================================================================

import math
import os
import re
from pathlib import Path

import numpy as np
import pytest

from sim import ringnoise
from sim.measure import MeasurementError
from sim.spice import Corner, SimulationError

ROOT = Path(__file__).resolve().parents[1]

PERIOD = 166.7e-12


# ----------------------------------------------------------------------------
# Phase steps from edge times
# ----------------------------------------------------------------------------

def edge_record(steps, spacing=4, start=8, cycles=None, bump=0.0):
    """Reference and kicked crossing times, with a known phase step at each kick.

    The kicked ring's first crossing after a kick also carries `bump` s of
    extra shift, as a ring still recovering its swing would.
    """
    cycles = cycles or start + spacing * (len(steps) + 1)
    reference = 3e-12 + np.arange(cycles) * PERIOD
    kicks = reference[start + spacing * np.arange(len(steps))] + 0.3 * PERIOD
    kicked = reference.copy()
    for kick, step in zip(kicks, steps):
        after = reference > kick
        kicked[after] -= step / (2 * np.pi) * PERIOD
        first = np.flatnonzero(after)[0]
        kicked[first] += bump
    return reference, kicked, kicks


def test_phase_steps_of_both_signs_are_read_back():
    steps = np.array([0.031, -0.012, 0.004, -0.027, 0.019])
    reference, kicked, kicks = edge_record(steps)
    found, spread = ringnoise.phase_shifts(reference, kicked, kicks, PERIOD)
    assert found == pytest.approx(steps, rel=1e-9, abs=1e-12)
    assert spread == pytest.approx(0, abs=1e-18)


def test_an_earlier_crossing_is_a_phase_lead():
    reference, kicked, kicks = edge_record([0.05])
    assert np.all(kicked[-3:] < reference[-3:])
    found, _ = ringnoise.phase_shifts(reference, kicked, kicks, PERIOD)
    assert found[0] == pytest.approx(0.05)
    found, _ = ringnoise.phase_shifts(reference, 2 * reference - kicked, kicks, PERIOD)
    assert found[0] == pytest.approx(-0.05)


def test_the_recovery_after_a_kick_is_left_out():
    steps = np.array([0.02, -0.03, 0.01])
    reference, kicked, kicks = edge_record(steps, bump=2e-12)
    found, _ = ringnoise.phase_shifts(reference, kicked, kicks, PERIOD, settle=1.5)
    assert found == pytest.approx(steps, rel=1e-9)
    # with nothing left out the bump enters the windows' means
    found, _ = ringnoise.phase_shifts(reference, kicked, kicks, PERIOD, settle=0)
    assert not np.allclose(found, steps, rtol=0.05)


def test_scatter_of_the_shifts_is_reported():
    reference, kicked, kicks = edge_record([0.01, 0.02])
    wobble = np.where(np.arange(reference.size) % 2, 10e-15, -10e-15)
    found, spread = ringnoise.phase_shifts(reference, kicked + wobble, kicks, PERIOD)
    assert spread == pytest.approx(10e-15, rel=0.2)
    assert found == pytest.approx([0.01, 0.02], abs=2 * np.pi * 20e-15 / PERIOD)


def test_a_slipped_cycle_raises():
    reference, kicked, kicks = edge_record([0.01, 0.02])
    kicked[12:] += 0.4 * PERIOD
    with pytest.raises(MeasurementError, match="slipped"):
        ringnoise.phase_shifts(reference, kicked, kicks, PERIOD)


def test_missing_or_garbled_edges_raise():
    reference, kicked, kicks = edge_record([0.01, 0.02])
    with pytest.raises(MeasurementError):
        ringnoise.phase_shifts([], kicked, kicks, PERIOD)
    with pytest.raises(MeasurementError, match="kicked"):
        ringnoise.phase_shifts(reference, kicked[:-5], kicks, PERIOD)
    broken = kicked.copy()
    broken[7] = np.nan
    with pytest.raises(MeasurementError):
        ringnoise.phase_shifts(reference, broken, kicks, PERIOD)
    with pytest.raises(MeasurementError, match="rise"):
        ringnoise.phase_shifts(reference, kicked[::-1], kicks, PERIOD)
    with pytest.raises(MeasurementError, match="crossings"):
        ringnoise.phase_shifts(reference, kicked, kicks + 100 * PERIOD, PERIOD)
    with pytest.raises(MeasurementError, match="period"):
        ringnoise.phase_shifts(reference, kicked, kicks, 0.0)


def test_impulse_sensitivity_scales_by_q_max_over_charge():
    gamma = ringnoise.impulse_sensitivity([0.02, -0.01], [2e-15, 4e-15], 100e-15)
    assert gamma == pytest.approx([1.0, -0.25])
    with pytest.raises(MeasurementError):
        ringnoise.impulse_sensitivity([0.02], [0.0], 100e-15)


def test_kick_source_carries_its_charge():
    text = ringnoise.kick_source([100e-12, 300e-12], [2e-15, 4e-15])
    values = np.array(text.split(), dtype=float).reshape(-1, 2)
    time, amps = values[:, 0], values[:, 1]
    first = time < 200e-12
    assert np.trapezoid(amps[first], time[first]) == pytest.approx(2e-15)
    assert np.trapezoid(amps[~first], time[~first]) == pytest.approx(4e-15)
    assert amps.max() == pytest.approx(4e-15 / ringnoise.KICK_EDGE)
    with pytest.raises(MeasurementError, match="overlap"):
        ringnoise.kick_source([100e-12, 103e-12], [1e-15, 1e-15])


# ----------------------------------------------------------------------------
# Combination
# ----------------------------------------------------------------------------

PHASES = np.linspace(0, 2 * np.pi, 64, endpoint=False)


def test_white_term_against_a_hand_computation():
    # Gamma = cos x, so mean(Gamma^2) = 1/2; W = 1e-22 A^2/Hz, q_max = 100 fC
    source = ringnoise.source_noise(PHASES, np.cos(PHASES), 100e-15, PHASES,
                                    [np.full(64, 1e-22)], [np.zeros(64)])
    hand = 3 * 0.5 * 1e-22 / ((100e-15) ** 2 * 4 * math.pi ** 2)
    assert source.white == pytest.approx(hand, rel=1e-3)
    assert source.flicker == 0
    # S_phi at 1 MHz is 3.80e-10 rad^2/Hz, L = -97.2 dBc/Hz
    assert 10 * math.log10(source.density_at(1e6) / 2) == pytest.approx(-97.21, abs=0.01)
    assert source.isf_eff_rms == pytest.approx(math.sqrt(0.5), rel=1e-3)


def test_white_noise_where_gamma_is_small_counts_little():
    gamma = np.cos(PHASES)
    quiet = ringnoise.source_noise(PHASES, gamma, 100e-15, PHASES, [1e-22 * np.sin(PHASES) ** 2], [np.zeros(64)])
    loud = ringnoise.source_noise(PHASES, gamma, 100e-15, PHASES, [1e-22 * np.cos(PHASES) ** 2], [np.zeros(64)])
    # mean(cos^2 sin^2) = 1/8 and mean(cos^4) = 3/8
    assert quiet.white / loud.white == pytest.approx(1 / 3, rel=1e-3)


def test_flicker_term_against_a_hand_computation():
    # Gamma = 0.2 + cos x and sqrt(F) = sqrt(F0) (1 + cos x): mean of the product 0.7 sqrt(F0)
    gamma = 0.2 + np.cos(PHASES)
    coefficient = 4e-17 * (1 + np.cos(PHASES)) ** 2
    one = ringnoise.source_noise(PHASES, gamma, 100e-15, PHASES, [np.zeros(64)], [coefficient])
    hand = 3 * 0.49 * 4e-17 / ((100e-15) ** 2 * 4 * math.pi ** 2)
    assert one.flicker == pytest.approx(hand, rel=1e-3)
    assert one.density_at(1e6) == pytest.approx(hand / 1e18, rel=1e-3)
    assert one.isf_eff_dc == pytest.approx(math.sqrt(0.49 * 4e-17 / (4 * 4e-17)), rel=1e-3)
    # two devices' flicker are separate processes, so their terms add in power
    two = ringnoise.source_noise(PHASES, gamma, 100e-15, PHASES, [np.zeros(64)] * 2, [coefficient] * 2)
    assert two.flicker == pytest.approx(2 * hand, rel=1e-3)


def test_gamma_is_taken_at_the_noise_phases():
    # Gamma known at 16 phases, noise sampled at 48 others
    coarse = np.linspace(0, 2 * np.pi, 16, endpoint=False) + 0.1
    fine = np.linspace(0, 2 * np.pi, 48, endpoint=False)
    noise = 1e-22 * (fine < np.pi)
    source = ringnoise.source_noise(coarse, np.where(np.sin(coarse) > 0, 1.0, 0.0), 100e-15, fine,
                                    [noise], [np.zeros(48)])
    full = ringnoise.source_noise(fine, np.ones(48), 100e-15, fine, [noise], [np.zeros(48)])
    assert 0.6 < source.white / full.white < 1.0


def test_combination_rejects_bad_inputs():
    with pytest.raises(MeasurementError, match="negative"):
        ringnoise.source_noise(PHASES, np.cos(PHASES), 100e-15, PHASES, [-np.ones(64)], [np.zeros(64)])
    with pytest.raises(MeasurementError):
        ringnoise.source_noise(PHASES, np.cos(PHASES), 100e-15, PHASES, [np.ones(63)], [np.zeros(64)])
    with pytest.raises(MeasurementError, match="q_max"):
        ringnoise.source_noise(PHASES, np.cos(PHASES), 0.0, PHASES, [np.ones(64)], [np.zeros(64)])
    with pytest.raises(MeasurementError):
        ringnoise.source_noise(PHASES, np.cos(PHASES), 100e-15, PHASES, [], [])


def test_result_gives_l_as_half_of_s_phi():
    source = ringnoise.SourceNoise(white=400.0, flicker=1e9, density=0, coefficient=0,
                                   isf_eff_rms=0, isf_eff_dc=0)
    result = ringnoise.RingNoise(corner="typical", band=20, vctrl=0.32, frequency=6e9,
                                 freq=ringnoise.FREQ, s_phi=source.density_at(ringnoise.FREQ),
                                 isf_rms=0.5, isf_dc=0.0, q_max=1e-13, c_node=1e-13, c_kick=1e-13,
                                 swing=0.7, phases=PHASES, isf=np.cos(PHASES), linearity=1.0,
                                 spread=1e-14, groups={"one": source, "two": source})
    assert result.density(np.array([1e6]))[0] == pytest.approx(2 * (400 / 1e12 + 1e9 / 1e18))
    assert result.l_dbc(1e6) == pytest.approx(10 * math.log10(400 / 1e12 + 1e9 / 1e18))


# ----------------------------------------------------------------------------
# Device noise fit
# ----------------------------------------------------------------------------

FREQ = 10.0 ** np.arange(3, 10)


def test_fit_returns_white_and_flicker():
    white, flicker = ringnoise.fit_noise(FREQ, 3e-23 + 7e-17 / FREQ)
    assert white == pytest.approx(3e-23, rel=1e-4)
    assert flicker == pytest.approx(7e-17, rel=1e-4)


def test_fit_rejects_a_slope_other_than_one_over_f():
    with pytest.raises(MeasurementError, match="misses"):
        ringnoise.fit_noise(FREQ, 3e-23 + 7e-14 / FREQ ** 2)


def test_fit_lets_a_negligible_device_pass_against_the_node():
    total = 1e-22 + 1e-16 / FREQ
    odd = 1e-27 * (1 + FREQ / 1e8)
    with pytest.raises(MeasurementError):
        ringnoise.fit_noise(FREQ, odd)
    white, flicker = ringnoise.fit_noise(FREQ, odd, total=total)
    assert white < 1e-25


def test_fit_rejects_garbled_input():
    with pytest.raises(MeasurementError):
        ringnoise.fit_noise(FREQ, np.full(7, np.nan))
    with pytest.raises(MeasurementError):
        ringnoise.fit_noise(FREQ, np.ones(6))
    with pytest.raises(MeasurementError, match="negative"):
        ringnoise.fit_noise(FREQ, -np.ones(7))


# ----------------------------------------------------------------------------
# Run outputs
# ----------------------------------------------------------------------------

NAMES = ["onoise_spectrum", "onoise_n.xvco.nup1a"]


def write(path, header, rows):
    path.write_text(" " + header + "\n" + "".join(" " + "  ".join(row) + "\n" for row in rows))
    return path


def test_noise_file_is_read(tmp_path):
    path = write(tmp_path / "good.txt", "frequency  onoise_spectrum  onoise_n.xvco.nup1a",
                 [("1e3", "2e-19", "6e-20"), ("1e9", "1.4e-22", "5.6e-23")])
    freq, columns = ringnoise.read_columns(path, NAMES)
    assert freq == pytest.approx([1e3, 1e9])
    assert columns["onoise_n.xvco.nup1a"] == pytest.approx([6e-20, 5.6e-23])


@pytest.mark.parametrize("header, rows, message", [
    ("frequency  onoise_spectrum", [("1e3", "2e-19")], "header"),
    ("frequency  onoise_spectrum  onoise_n.xvco.nup1a", [("1e3", "2e-19")], "holds 2 of 3"),
    ("frequency  onoise_spectrum  onoise_n.xvco.nup1a", [("1e3", "nan", "1e-20")], "NaN"),
    ("frequency  onoise_spectrum  onoise_n.xvco.nup1a", [("1e3", "2e-19", "x")], "not numeric"),
    ("frequency  onoise_spectrum  onoise_n.xvco.nup1a", [], "holds 0 rows"),
])
def test_garbled_noise_file_raises(tmp_path, header, rows, message):
    path = write(tmp_path / "bad.txt", header, rows)
    with pytest.raises(SimulationError, match=message):
        ringnoise.read_columns(path, NAMES)


def test_missing_run_output_raises(tmp_path):
    with pytest.raises(SimulationError, match="no output file"):
        ringnoise.read_columns(tmp_path / "absent.txt", NAMES)
    with pytest.raises(SimulationError, match="no output file"):
        ringnoise.read_wave(tmp_path / "absent.txt")


def test_wave_file_that_runs_backwards_raises(tmp_path):
    header = "time  " + "  ".join(ringnoise.WAVES)
    columns = len(ringnoise.WAVES)
    rows = [("0", *["0.35"] * columns), ("2e-12", *["0.3"] * columns), ("1e-12", *["0.2"] * columns)]
    with pytest.raises(SimulationError, match="backwards"):
        ringnoise.read_wave(write(tmp_path / "wave.txt", header, rows))


# ----------------------------------------------------------------------------
# Stage devices
# ----------------------------------------------------------------------------

STAGE = """
.subckt vco vdd vss vctrl band4 band3 band2 band1 band0 out
Nup1a ring1_up1 ring3 vdd vdd pmos_lvt nfin=4 m=64 ; top
Nup1b ring1 ring3 ring1_up1 vdd pmos_lvt nfin=4 m=64
Ndown1a ring1 ring3 ring1_foot vss nmos_lvt nfin=4 m=64
Nfixed1 ring1_foot vdd vss vss nmos_lvt nfin=2 m=64
Nstarve1 ring1_foot vctrl vss vss nmos_slvt nfin=2 m=64
Nup2a ring2 ring1 vdd vdd pmos_lvt nfin=4 m=64
Nfine1_0 ring1_fine0 select0 vss vss nmos_lvt nfin=4 m=4
.ends vco
"""


def test_stage_devices_are_grouped(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(STAGE)
    assert ringnoise.stage_devices(path) == {
        "nup1a": "pull-up stack", "nup1b": "pull-up stack", "ndown1a": "pull-down stack",
        "nfixed1": "fixed footer", "nstarve1": "starved footer"}


def test_a_stage_without_its_footer_raises(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("\n".join(line for line in STAGE.splitlines() if "foot vctrl" not in line))
    with pytest.raises(MeasurementError, match="starved footer"):
        ringnoise.stage_devices(path)
    path.write_text("* no ring here\n")
    with pytest.raises(MeasurementError, match="no vco"):
        ringnoise.stage_devices(path)


# ----------------------------------------------------------------------------
# Bias points of a noise run
# ----------------------------------------------------------------------------

STAGE_POINT = """xvco.ring1_up1 = 6.4883549854e-01
xvco.ring1_up2 = 6.3218629964e-01
xvco.ring1_down = 2.8984131096e-02
xvco.ring1_foot = 1.1335782369e-05
"""
GOOD_LOG = ("Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n"
            "bias point: NOISE Operating Point\n" + STAGE_POINT
            + "bias point: AC Operating Point\n" + STAGE_POINT.replace("2.8984131096e-02", "2.9e-02"))


def test_inner_volts_are_read_for_each_analysis():
    points = ringnoise.inner_volts(GOOD_LOG, 0.7, "noise_00.log", ("noise", "ac"))
    assert points["noise"]["xvco.ring1_up2"] == pytest.approx(0.63218629964)
    assert points["noise"]["xvco.ring1_foot"] == pytest.approx(1.1335782369e-05)
    assert points["noise"]["xvco.ring1_down"] == pytest.approx(2.8984131096e-02)
    assert points["ac"]["xvco.ring1_down"] == pytest.approx(2.9e-02)


@pytest.mark.parametrize("analysis", ["noise", "ac"])
def test_a_runaway_inner_node_raises(analysis):
    # ring1_up2 ran off this way in the second bias point of one run
    head, tail = GOOD_LOG.split("bias point: AC")
    if analysis == "noise":
        head = head.replace("6.3218629964e-01", "-5.378872168e+03")
    else:
        tail = tail.replace("6.3218629964e-01", "-5.378872168e+03")
    log = head + "bias point: AC" + tail
    with pytest.raises(MeasurementError, match=f"{analysis} bias point: .*ring1_up2 at -5379 V"):
        ringnoise.inner_volts(log, 0.7, "log", ("noise", "ac"))


def test_a_missing_or_garbled_inner_node_raises():
    with pytest.raises(SimulationError, match="0 times"):
        ringnoise.inner_volts(GOOD_LOG.replace("xvco.ring1_down", "xvco.ring9_down"), 0.7, "log")
    with pytest.raises(SimulationError, match="gives"):
        ringnoise.inner_volts(GOOD_LOG.replace("2.8984131096e-02", "nan?"), 0.7, "log")


def test_a_missing_bias_point_raises():
    noise_only = GOOD_LOG.split("bias point: AC")[0]
    assert ringnoise.inner_volts(noise_only, 0.7, "log")["noise"]["xvco.ring1_up1"] == pytest.approx(0.64883549854)
    with pytest.raises(SimulationError, match="AC Operating Point 0 times"):
        ringnoise.inner_volts(noise_only, 0.7, "log", ("noise", "ac"))
    # a plain op's print is not the bias point that .noise used
    with pytest.raises(SimulationError, match="NOISE Operating Point 0 times"):
        ringnoise.inner_volts(STAGE_POINT, 0.7, "log")


def test_the_deck_prints_the_bias_point_of_every_analysis(tmp_path):
    (tmp_path / "cells.spice").write_text(STAGE + ".subckt buf vdd vss in out\n.ends buf\n")
    deck = ringnoise.noise_deck(fake_corner(tmp_path), 20, 0.316, "noise_00", (0.01, 0.54, 0.56),
                                dict.fromkeys(ringnoise.INNER_NODES, 0.3), ["nup1a"], True)
    assert re.search(r"(?m)^\.options sparse keepopinfo$", deck)
    assert re.search(r"(?m)^\.option noopiter$", deck)
    # no op of its own, whose solution a later analysis would start from
    assert not re.search(r"(?m)^op$", deck)
    assert deck.count('echo "bias point: $curplotname"') == 2


# ----------------------------------------------------------------------------
# Start state
# ----------------------------------------------------------------------------

def start_file(path, inner):
    lines = [".ic v(xvco.ring1)=0.7", *(f".ic v({node})={volts:.9g}" for node, volts in inner.items())]
    path.write_text("* operating point of op.ic, ring stages set apart\n" + "\n".join(lines) + "\n")
    return path


def test_start_volts_are_read(tmp_path):
    inner = {node: 0.01 * index for index, node in enumerate(ringnoise.INNER_NODES)}
    assert ringnoise.start_volts(start_file(tmp_path / "start.ic", inner), 0.7) == pytest.approx(inner)


def test_a_start_with_a_runaway_or_missing_inner_node_raises(tmp_path):
    inner = dict.fromkeys(ringnoise.INNER_NODES, 0.3)
    with pytest.raises(MeasurementError, match=r"ring2_down at -1.2e\+04 V"):
        ringnoise.start_volts(start_file(tmp_path / "start.ic", dict(inner, **{"xvco.ring2_down": -1.2e4})), 0.7)
    del inner["xvco.ring3_foot"]
    with pytest.raises(MeasurementError, match="ring3_foot 0 times"):
        ringnoise.start_volts(start_file(tmp_path / "start.ic", inner), 0.7)
    with pytest.raises(MeasurementError, match="0 times"):
        ringnoise.start_volts(tmp_path / "absent.ic", 0.7)


# ----------------------------------------------------------------------------
# ngspice runs at the typical lock voltage
# ----------------------------------------------------------------------------

# 6.0 GHz at typical lies on band 20 at 0.31602 V (the vco bench's curve),
# where the noise runs' second bias point once ran off
LOCK_BAND  = 20
LOCK_VOLTS = 0.31602

# Ring and inner node voltages of one sample of the reference run at that
# point (ring_noise at typical, band 20, 0.31602 V), at which the old deck's
# .noise found a bias point with ring1_up2 near -5.4 kV
SAMPLE_RING  = (0.0140193069, 0.536241013, 0.563690172)
SAMPLE_INNER = {
    "xvco.ring1_up1": 0.693605,      "xvco.ring1_up2": 0.685091,
    "xvco.ring1_down": 0.00379219,   "xvco.ring1_foot": 0.000306895,
    "xvco.ring2_up1": 0.647221626,   "xvco.ring2_up2": 0.592406971,
    "xvco.ring2_down": -0.108939742, "xvco.ring2_foot": -0.000220612862,
    "xvco.ring3_up1": 0.750204318,   "xvco.ring3_up2": 0.746369152,
    "xvco.ring3_down": 0.154077002,  "xvco.ring3_foot": 0.0721436038,
}


def fake_corner(folder=Path(".")):
    return Corner("typical", 0.7, 25, folder / "header.spice", folder / "cells.spice", folder)


def typical(folder):
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT must be set for the ngspice runs"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(
        f".include {pdk}/asap7/models/ngspice/7nm_TT.pm\n.temp 25\n"
        ".param vdd=0.7\n.param rscale=1.0\n.param cscale=1.0\n.param cwire=1.5e-16\n")
    (folder / "cells.spice").write_text("\n".join((ROOT / "blocks" / f"{cell}.spice").read_text()
                                                  for cell in ("vco", "buf", "div2")))
    return fake_corner(folder)


def test_ring_start_at_the_lock_voltage(tmp_path):
    corner = typical(tmp_path)
    state = ringnoise.ring_start(corner, LOCK_BAND, LOCK_VOLTS, tmp_path / "run")
    assert state.read_text().startswith("* operating point of op.ic")
    volts = ringnoise.start_volts(state, corner.vdd)
    # held with ring3 low and ring1 high, stage 1 pulls up and stage 2 down
    assert min(volts["xvco.ring1_up1"], volts["xvco.ring1_up2"]) > 0.6
    assert max(volts["xvco.ring2_down"], volts["xvco.ring2_foot"]) < 0.05
    assert all(-0.01 < value < 0.72 for value in volts.values())


def test_noise_bias_point_at_the_lock_voltage(tmp_path):
    corner = typical(tmp_path)
    devices = list(ringnoise.stage_devices(corner.netlist))
    freq, columns, capacitance, _ = ringnoise.noise_sample(
        corner, LOCK_BAND, LOCK_VOLTS, tmp_path / "run", "noise_18", SAMPLE_RING, SAMPLE_INNER, devices, True)
    log = (tmp_path / "run" / "noise_18.log").read_text()
    for point in ringnoise.inner_volts(log, corner.vdd, "noise_18.log", ("noise", "ac")).values():
        assert point["xvco.ring1_up1"] == pytest.approx(0.687, abs=0.02)
        assert point["xvco.ring1_up2"] == pytest.approx(0.659, abs=0.02)
    # the run-off bias point gave 1.05e-15 A^2/Hz from one pull-up device
    white = np.interp(1e6, freq, columns["onoise_spectrum"])
    assert 1e-23 < white < 1e-20
    assert 100e-15 < capacitance < 250e-15
