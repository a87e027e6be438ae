# Jitter estimate tests

import math
from pathlib import Path

import pytest

from seldro import bench, jitter, noise
from seldro.bench import BenchError

ROOT = Path(__file__).resolve().parents[1]
SMALL = ROOT / "tests" / "cases" / "noise" / "small.raw"
PS = 1e-12


class StandInRing:
    """Ring model values at tt, until the model gives its own."""

    def calibrated_code(self):
        return 6

    def rise_time(self, code):
        return 55e-12

    def fall_time(self, code):
        return 45e-12

    def header_current(self, code):
        return 160e-6

    def footer_current(self, code):
        return 280e-6


def report(text):
    print(text, flush=True)


# edge formula

def test_edge_variance_by_hand():
    # 1e-23 A^2/Hz over 50 ps at 100 uA: 1e-23 * 50e-12 / (2 * 1e-8) = 2.5e-26 s^2
    variance = noise.edge_variance(1e-23, 50e-12, 100e-6)
    report(f"hand-worked edge: {math.sqrt(variance) / PS:.4f} ps")
    assert variance == pytest.approx(2.5e-26, rel=1e-12)
    assert math.sqrt(variance) == pytest.approx(0.158114 * PS, rel=1e-5)


def test_doubled_current_quarters_the_variance():
    single = noise.Edge(1e-23, 2e-24, 50e-12, 100e-6)
    double = noise.Edge(1e-23, 2e-24, 50e-12, 200e-6)
    report(f"edge jitter {single.jitter / PS:.4f} ps, doubled current {double.jitter / PS:.4f} ps")
    assert double.cell_variance == pytest.approx(single.cell_variance / 4, rel=1e-12)
    assert double.jitter == pytest.approx(single.jitter / 2, rel=1e-12)


def test_bias_adds_coherently():
    edge = noise.Edge(0.0, 1e-23, 50e-12, 100e-6)
    period = noise.PeriodJitter(edge, edge)
    report(f"bias alone: edge {edge.jitter / PS:.4f} ps, period {period.jitter / PS:.4f} ps")
    assert period.jitter == pytest.approx(10 * edge.jitter, rel=1e-12)
    assert period.bias_share == 1


def test_cell_adds_in_variance():
    edge = noise.Edge(1e-23, 0.0, 50e-12, 100e-6)
    period = noise.PeriodJitter(edge, edge)
    assert period.jitter == pytest.approx(math.sqrt(10) * edge.jitter, rel=1e-12)
    assert period.bias_share == 0


def test_bad_edge_fails():
    for density, duration, current in ((1e-23, 50e-12, 0.0), (1e-23, 0.0, 1e-4), (-1e-23, 50e-12, 1e-4)):
        with pytest.raises(BenchError):
            noise.edge_variance(density, duration, current)


def test_period_from_stand_in_model():
    ring = StandInRing()
    code = ring.calibrated_code()
    period = noise.period_from_model(ring, code, (1.2e-23, 3e-25), (6.3e-23, 1.9e-24))

    # by hand: cell 5 (S t / 2 I^2) for each edge kind, bias (5 (sigma_r + sigma_f))^2
    rise_cell = 1.2e-23 * 55e-12 / (2 * 160e-6 ** 2)
    fall_cell = 6.3e-23 * 45e-12 / (2 * 280e-6 ** 2)
    rise_bias = math.sqrt(3e-25 * 55e-12 / (2 * 160e-6 ** 2))
    fall_bias = math.sqrt(1.9e-24 * 45e-12 / (2 * 280e-6 ** 2))
    expected = math.sqrt(5 * (rise_cell + fall_cell) + (5 * (rise_bias + fall_bias)) ** 2)
    report(f"stand-in ring at code {code}: period {period.jitter / PS:.3f} ps, bias {period.bias_share:.1%}")
    assert period.jitter == pytest.approx(expected, rel=1e-12)
    assert period.rise.duration == 55e-12 and period.fall.current == 280e-6


# .noise output

def test_small_spectrum():
    spectrum = noise.read_spectrum(SMALL)
    cell, cell_flicker = spectrum.group(jitter.is_cell)
    bias, _ = spectrum.group(lambda device: not jitter.is_cell(device))
    assert sorted(spectrum.devices) == ["m.xdut.xcore.x1.msky130_fd_pr__nfet_01v8", "r.xdut.xmir.rline"]
    assert noise.band_mean(spectrum.frequency, cell, *jitter.BAND) == pytest.approx(4.22e-24, rel=1e-9)
    assert noise.band_mean(spectrum.frequency, bias, *jitter.BAND) == pytest.approx(1e-24, rel=1e-9)
    assert noise.flicker_corner(spectrum.frequency, cell, cell_flicker) == pytest.approx(1e8, rel=1e-6)
    assert noise.flicker_corner(spectrum.frequency, bias, 0 * bias) is None


def garble(text, how):
    lines = text.splitlines()
    if how == "truncated":
        return "\n".join(lines[:-3]) + "\n"
    if how == "not a number":
        return text.replace("1.000000000000000e-12", "1.0000000e-1x", 1)
    if how == "nan":
        return text.replace("1.000000000000000e-12", "nan", 1)
    if how == "no values":
        return text.split("Values:")[0]
    if how == "other plot":
        return text.replace("Noise Spectral Density Curves", "AC Analysis")
    if how == "count":
        return text.replace("No. Variables: 9", "No. Variables: 10")
    if how == "devices short":
        return text.replace("6.708203932499369e-12", "9.708203932499369e-12")
    if how == "binary":
        return text.replace("Flags: real", "Flags: complex")
    if how == "empty":
        return ""
    raise ValueError(how)


@pytest.mark.parametrize("how", ["truncated", "not a number", "nan", "no values", "other plot", "count",
                                 "devices short", "binary", "empty"])
def test_garbled_noise_output_fails(tmp_path, how):
    path = tmp_path / "noise_rise.raw"
    path.write_text(garble(SMALL.read_text(), how))
    with pytest.raises(BenchError) as caught:
        noise.read_spectrum(path)
    report(f"{how}: {caught.value}")


def test_missing_noise_output_fails(tmp_path):
    with pytest.raises(BenchError):
        noise.read_spectrum(tmp_path / "noise_rise.raw")


def test_klu_run_fails():
    log = ("Using KLU as Direct Linear Solver\n"
           "Error: Noise simulation is not (yet) supported with 'option KLU'.\n"
           "noise simulation(s) aborted\n")
    with pytest.raises(BenchError):
        jitter.check_solver(log, "noise_rise.log")
    with pytest.raises(BenchError):
        jitter.check_solver("no solver named\n", "noise_rise.log")
    jitter.check_solver("Using SPARSE 1.3 as Direct Linear Solver\n", "noise_rise.log")


# deck

def test_deck_asks_for_sparse_after_the_header(tmp_path):
    corner = bench.Corner("tt", 1.8, 27.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, "")
    for edge, levels in jitter.HELD.items():
        deck = jitter.noise_deck(corner, 6, edge)
        assert deck.index(".option sparse") > deck.index(f".include {corner.header}")
        assert ".param code=6" in deck
        assert any(line.startswith("vhold hold 0 dc {vdd/2}") for line in deck)
        # the NMOS switch's input r4 and the PMOS switch's input r2 agree on each edge
        assert levels["r4"] == levels["r2"] == (0 if edge == "rise" else 1)
