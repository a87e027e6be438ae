# Ring model tests

import dataclasses
import json
import math

import pytest

from seldro import bench, model
from seldro.blocks import BlockRuns

CASES = model.CASES


def tt_runs() -> BlockRuns:
    return BlockRuns.load(CASES / "blocks_tt.json")


# Equation (1), worked by hand
# C 20 fF, k 1 mA/V2, Vt 0.5 V, VDD 1.8 V: C/(k (VDD - Vt)) is 15.385 ps,
# 2 Vt/(VDD - Vt) is 0.76923 and ln(4 x 1.3/1.8 - 1) is 0.63599.
def test_fall_delay_by_hand():
    delay = model.fall_delay(20e-15, 1e-3, 0.5, 1.8)
    assert delay == pytest.approx(15.3846e-12 * (0.76923 + 0.63599), rel=1e-4)


# Equation (4): pre-charged to Vt, only the logarithm is left
def test_rise_delay_from_vt_by_hand():
    delay = model.rise_delay(20e-15, 1e-3, 0.5, 1.8, v_start=0.5)
    assert delay == pytest.approx(15.3846e-12 * 0.63599, rel=1e-4)


# From 0 V the rise is the conventional cell's, equation (1) for the PMOS
def test_rise_delay_without_precharge_is_equation_one():
    assert model.rise_delay(20e-15, 1e-3, 0.5, 1.8, v_start=0.0) == pytest.approx(
        model.fall_delay(20e-15, 1e-3, 0.5, 1.8))


# Equation (2): 0 V at its own start, and (VGS - Vt)(1 - sqrt(1 - kp/kn)) when settled
def test_precharge_by_hand():
    settled = model.precharge_level(20e-15, 1e-3, 0.36e-3, 1.8, 0.5, 1e-6)
    assert settled == pytest.approx(1.3 * (1 - math.sqrt(0.64)), rel=1e-6)
    assert model.precharge_level(20e-15, 1e-3, 0.36e-3, 1.8, 0.5, 0.0) == pytest.approx(0.0, abs=1e-9)


def test_precharge_needs_weaker_pull_up():
    with pytest.raises(model.ModelError):
        model.precharge_level(20e-15, 1e-3, 1.2e-3, 1.8, 0.5, 1e-9)


# Doubled current halves the delay
def test_doubled_k_halves_equations():
    assert model.fall_delay(20e-15, 2e-3, 0.5, 1.8) == pytest.approx(model.fall_delay(20e-15, 1e-3, 0.5, 1.8) / 2)
    assert model.rise_delay(20e-15, 2e-3, 0.5, 1.8, 0.2) == pytest.approx(
        model.rise_delay(20e-15, 1e-3, 0.5, 1.8, 0.2) / 2)


def test_doubled_currents_halve_stage_delays():
    runs = tt_runs()
    doubled = dataclasses.replace(
        runs,
        header_current=[[2 * value for value in row] for row in runs.header_current],
        footer_current=[[2 * value for value in row] for row in runs.footer_current],
        kn=2 * runs.kn, kp=2 * runs.kp)
    single, double = model.RingModel(runs, 0.0).stage(16), model.RingModel(doubled, 0.0).stage(16)
    assert double.fall.delay == pytest.approx(single.fall.delay / 2, rel=0.03)
    assert double.rise.delay == pytest.approx(single.rise.delay / 2, rel=0.03)


# Frequency rises with code and the logic's code lies below target
def test_frequency_rises_with_code():
    ring = model.RingModel(tt_runs())
    frequencies = ring.frequencies()
    assert all(b > a for a, b in zip(frequencies, frequencies[1:]))
    code = ring.calibrated_code()
    assert frequencies[code] < model.TARGET_HZ <= frequencies[code + 1]


def test_code_outside_range_fails():
    with pytest.raises(model.ModelError):
        model.RingModel(tt_runs()).stage(32)


# Missing or garbled block runs
def test_missing_block_runs_fail(tmp_path):
    with pytest.raises(bench.BenchError):
        BlockRuns.load(tmp_path / "blocks_nokit.json")


def test_garbled_block_runs_fail(tmp_path):
    path = tmp_path / "blocks.json"
    path.write_text(CASES.joinpath("blocks_tt.json").read_text()[:-200])
    with pytest.raises(bench.BenchError):
        BlockRuns.load(path)


def test_short_current_table_fails(tmp_path):
    data = json.loads(CASES.joinpath("blocks_tt.json").read_text())
    data["header_current"] = data["header_current"][:31]
    path = tmp_path / "blocks.json"
    path.write_text(json.dumps(data))
    with pytest.raises(bench.BenchError):
        BlockRuns.load(path)


def test_negative_capacitance_fails(tmp_path):
    data = json.loads(CASES.joinpath("blocks_tt.json").read_text())
    data["node_capacitance"] = -1e-15
    path = tmp_path / "blocks.json"
    path.write_text(json.dumps(data))
    with pytest.raises(bench.BenchError):
        BlockRuns.load(path)


def test_table_command_fails_without_cases(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "CASES", tmp_path)
    assert model.main(["table", "--corner", "tt", "--out", str(tmp_path / "tt.txt")]) == 1
    assert not (tmp_path / "tt.txt").exists()
