import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import nodewave
from tests.cases import signals

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def figures(tmp_path, mode="slow", iload=0.3, vin=4.0, **options):
    path = tmp_path / "node.txt"
    signals.write(path, signals.node_period(vin=vin, **options))
    wave = nodewave.one_period(nodewave.wave_from_file(path, nodewave.COLUMNS), 50e-9)
    found, reasons, _ = nodewave.measure(wave, vin, iload, mode)
    return found, reasons


def test_erf_edge_has_no_shape_error_and_a_wide_margin(tmp_path):
    found, reasons = figures(tmp_path, rise_ns=8.0, fall_ns=8.0)
    assert found["rise_ns"] == pytest.approx(8.0, abs=0.02)
    assert found["fall_ns"] == pytest.approx(8.0, abs=0.02)
    assert found["shape_rise_pct"] < 0.05
    assert found["shape_fall_pct"] < 0.05
    assert found["margin_db"] > 40
    assert found["edge_faults"] == 0, reasons


def test_trapezoid_touches_its_own_envelope(tmp_path):
    found, _ = figures(tmp_path, kind="trapezoid")
    assert abs(found["margin_db"]) <= 1.5
    assert found["shape_rise_pct"] > 1.5


def test_half_amplitude_trapezoid_gains_six_db(tmp_path):
    full, _ = figures(tmp_path, kind="trapezoid")
    half, _ = figures(tmp_path, kind="trapezoid", amplitude=2.0)
    assert half["margin_db"] - full["margin_db"] == pytest.approx(6.02, abs=0.1)


@pytest.mark.parametrize("rise, fall", [(5.0, 7.0), (7.0, 5.0)])
def test_each_edge_keeps_its_own_time(tmp_path, rise, fall):
    found, _ = figures(tmp_path, rise_ns=rise, fall_ns=fall)
    assert found["rise_ns"] == pytest.approx(rise, abs=0.02)
    assert found["fall_ns"] == pytest.approx(fall, abs=0.02)


def test_edge_times_follow_the_diode_level(tmp_path):
    found, _ = figures(tmp_path, low=-0.7, rise_ns=6.0, fall_ns=6.0)
    assert found["rise_ns"] == pytest.approx(6.0, abs=0.02)
    assert found["diode_level_v"] == pytest.approx(-0.7, abs=1e-3)


def overlap_wave(high_side, low_side):
    time = np.linspace(0, 250e-9, 2501)
    wave = nodewave.Wave(time, {"i_hs": np.zeros_like(time), "i_ls": np.zeros_like(time)}, 250e-9)
    pulse = (time >= 100e-9) & (time < 110e-9)
    wave.columns["i_hs"][pulse] = high_side
    later = (time >= 105e-9) & (time < 120e-9)
    wave.columns["i_ls"][later] = low_side
    return wave


@pytest.mark.parametrize("high_side, low_side", [(1.0, 0.5), (0.5, 1.0)])
def test_shoot_through_takes_the_smaller_current_where_both_conduct(high_side, low_side):
    # 0.5 A for 5 ns against 0.2 A for 250 ns is 5%.
    assert nodewave.shoot_through(overlap_wave(high_side, low_side), 0.2) == pytest.approx(5.0, rel=0.02)


def test_reverse_current_is_no_shoot_through():
    assert nodewave.shoot_through(overlap_wave(-1.0, 0.5), 0.2) == 0


def test_missing_fall_is_an_edge_fault(tmp_path):
    columns = signals.node_period()
    late = columns["time"] > 160e-9
    columns["v(sw)"] = np.where(late & (columns["v(sw)"] > 2.0), 4.0, columns["v(sw)"])
    columns["v(sw)"][late] = 4.0
    path = tmp_path / "node.txt"
    signals.write(path, columns)
    wave = nodewave.one_period(nodewave.wave_from_file(path, nodewave.COLUMNS), 50e-9)
    faults, reasons, _ = nodewave.edge_faults(wave, 4.0, 0.0, 4.0)
    assert faults == 1 and reasons


def test_idle_low_side_is_an_edge_fault(tmp_path):
    columns = signals.node_period(low=-0.7)
    columns["v(gl)"] = np.zeros_like(columns["time"])
    path = tmp_path / "node.txt"
    signals.write(path, columns)
    wave = nodewave.one_period(nodewave.wave_from_file(path, nodewave.COLUMNS), 50e-9)
    faults, reasons, _ = nodewave.edge_faults(wave, 4.0, -0.7, 4.0)
    assert faults == 1
    assert any("low-side gate" in reason for reason in reasons)


def run_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "measure.nodewave", *arguments], cwd=ROOT, capture_output=True, text=True)


def test_command_prints_figures(tmp_path):
    path = tmp_path / "node.txt"
    signals.write(path, signals.node_period())
    done = run_cli(str(path), "--mode", "slow", "--vin", "4.0", "--iload", "0.3")
    assert done.returncode == 0, done.stderr
    assert "rise_ns = 6" in done.stdout and "margin_db = " in done.stdout


def test_edges_as_prints_rise_and_fall_under_one_name(tmp_path):
    path = tmp_path / "node.txt"
    signals.write(path, signals.node_period(rise_ns=5.0, fall_ns=7.0))
    done = run_cli(str(path), "--mode", "slow", "--vin", "4.0", "--iload", "0.3", "--edges-as", "edge_ns")
    assert done.returncode == 0, done.stderr
    edges = sorted(float(line.split(" = ")[1]) for line in done.stdout.splitlines() if line.startswith("edge_ns = "))
    assert edges == pytest.approx([5.0, 7.0], abs=0.05)


def test_edges_as_prints_nothing_without_the_main_edges(tmp_path):
    path = tmp_path / "node.txt"
    flat = signals.node_period()
    flat["v(sw)"] = np.full_like(flat["v(sw)"], -0.05)
    signals.write(path, flat)
    done = run_cli(str(path), "--mode", "slow", "--vin", "4.0", "--iload", "0.3", "--edges-as", "edge_ns")
    assert "edge_ns = " not in done.stdout


@pytest.mark.parametrize("name", ["does_not_exist.txt", "empty_node.txt", "garbled_node.txt"])
def test_bad_input_fails_with_a_message(name):
    done = run_cli(str(CASES / name), "--mode", "slow", "--vin", "4.0", "--iload", "0.3")
    assert done.returncode != 0
    assert "nodewave:" in done.stderr


def two_periods(broken_second):
    first = signals.node_period(low=-0.05, start=50e-9)
    second = signals.node_period(low=-0.05, start=50e-9)
    if broken_second:
        second["v(sw)"] = np.full_like(second["v(sw)"], -0.05)
    span = first["time"][-1] + (first["time"][1] - first["time"][0])
    joined = {name: np.concatenate([first[name], second[name]]) for name in first}
    joined["time"] = np.concatenate([first["time"], second["time"] + span])
    return joined, span


@pytest.mark.parametrize("broken, expected", [(False, 0), (True, 1)])
def test_powerup_counts_faulty_periods(tmp_path, broken, expected):
    columns, span = two_periods(broken)
    path = tmp_path / "powerup.txt"
    signals.write(path, columns)
    done = subprocess.run([sys.executable, "-m", "measure.powerup", str(path), "--vin", "4.0", "--starts", "50e-9", str(span + 50e-9)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert f"edge_faults = {expected}" in done.stdout


def test_powerup_fails_without_its_file():
    done = subprocess.run([sys.executable, "-m", "measure.powerup", str(CASES / "does_not_exist.txt"), "--vin", "4.0", "--starts", "50e-9"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0 and "powerup:" in done.stderr


def test_short_low_time_is_noted_not_faulted(tmp_path):
    columns = signals.node_period(low=-0.7, width=190e-9, rise_ns=6.0, fall_ns=6.0)
    columns["v(gl)"] = np.zeros_like(columns["time"])
    path = tmp_path / "node.txt"
    signals.write(path, columns)
    wave = nodewave.one_period(nodewave.wave_from_file(path, nodewave.COLUMNS), 50e-9)
    faults, reasons, notes = nodewave.edge_faults(wave, 4.0, -0.7, 4.0)
    assert faults == 0, reasons
    assert notes == ["low time too short to judge the low side"]


def test_period_without_a_fall_is_one_fault_and_nothing_else(tmp_path):
    columns = signals.node_period()
    columns["v(sw)"] = np.where(columns["time"] > 100e-9, 4.0, columns["v(sw)"])
    path = tmp_path / "node.txt"
    signals.write(path, columns)
    done = run_cli(str(path), "--mode", "slow", "--vin", "4.0", "--iload", "0.3")
    assert done.returncode == 0, done.stderr
    assert "edge_faults = 1" in done.stdout
    assert "rise_ns" not in done.stdout and "not measured" in done.stdout


def test_period_without_a_pwm_pulse_fails(tmp_path):
    columns = signals.node_period()
    columns["v(sw)"] = np.where(columns["time"] > 100e-9, 4.0, columns["v(sw)"])
    columns["v(pwm)"] = np.zeros_like(columns["time"])
    path = tmp_path / "node.txt"
    signals.write(path, columns)
    done = run_cli(str(path), "--mode", "slow", "--vin", "4.0", "--iload", "0.3")
    assert done.returncode != 0
    assert "PWM pulse" in done.stderr


def test_good_edges_without_a_pwm_pulse_fail(tmp_path):
    columns = signals.node_period()
    columns["v(pwm)"] = np.zeros_like(columns["time"])
    path = tmp_path / "node.txt"
    signals.write(path, columns)
    done = run_cli(str(path), "--mode", "slow", "--vin", "4.0", "--iload", "0.3")
    assert done.returncode != 0
    assert "PWM pulse" in done.stderr


# Gate current at lift-off and landing (--gate): rise lift, rise landing, fall lift, fall landing,
# all different so that a swap of the edges or of lift-off and landing shows.
GATE_SHARES = (0.2, 0.4, 0.6, 0.15)
GATE_FIGURES = ("gate_lift_rise_pct", "gate_land_rise_pct", "gate_lift_fall_pct", "gate_land_fall_pct")


def write_gate(tmp_path, columns):
    path = tmp_path / "node.txt"
    signals.write(path, columns)
    return path


def printed(stdout):
    return {name: float(value) for name, _, value in (line.partition(" = ") for line in stdout.splitlines()) if value}


@pytest.mark.parametrize("options", [{}, {"rise_ns": 5.0, "fall_ns": 7.0}, {"kind": "trapezoid"}])
def test_gate_current_at_lift_off_and_landing(tmp_path, options):
    columns = signals.gated_period(GATE_SHARES, pre_charge=2.0, **options)
    done = run_cli(str(write_gate(tmp_path, columns)), "--mode", "slow", "--vin", "4.0", "--iload", "0.3", "--gate")
    assert done.returncode == 0, done.stderr
    found = printed(done.stdout)
    for name, share in zip(GATE_FIGURES, GATE_SHARES):
        assert found[name] == pytest.approx(100 * share, rel=0.05), name


def test_gate_figures_are_only_printed_with_gate(tmp_path):
    columns = signals.node_period()
    done = run_cli(str(write_gate(tmp_path, columns)), "--mode", "slow", "--vin", "4.0", "--iload", "0.3")
    assert done.returncode == 0, done.stderr
    assert "gate_" not in done.stdout


@pytest.mark.parametrize("mode, options", [("slow", {"low": -0.7, "rise_ns": 5.0, "fall_ns": 7.0}),
                                           ("fast", {"low": -0.4, "rise_ns": 3.0, "fall_ns": 3.5, "kind": "trapezoid"})])
def test_old_figures_are_unchanged(tmp_path, mode, options):
    # nodewave_*_before_gate.txt is what nodewave printed for these signals before --gate existed.
    before = (CASES / f"nodewave_{mode}_before_gate.txt").read_text()
    plain = run_cli(str(write_gate(tmp_path, signals.node_period(**options))), "--mode", mode, "--vin", "4.0", "--iload", "0.3")
    assert plain.returncode == 0, plain.stderr
    assert plain.stdout == before
    gated_path = tmp_path / "gated.txt"
    signals.write(gated_path, signals.gated_period(GATE_SHARES, **options))
    gated = run_cli(str(gated_path), "--mode", mode, "--vin", "4.0", "--iload", "0.3", "--gate")
    assert gated.returncode == 0, gated.stderr
    assert [line for line in gated.stdout.splitlines() if not line.startswith("gate_")] == before.splitlines()
    assert set(GATE_FIGURES) <= set(printed(gated.stdout))


def test_gate_without_its_column_fails(tmp_path):
    done = run_cli(str(write_gate(tmp_path, signals.node_period())), "--mode", "slow", "--vin", "4.0", "--iload", "0.3", "--gate")
    assert done.returncode != 0
    assert "vgate_probe" in done.stderr and "gate_" not in done.stdout


@pytest.mark.parametrize("garbled", ["nan", "inf", "-inf", "4.1e-3?"])
def test_garbled_gate_current_fails(tmp_path, garbled):
    path = write_gate(tmp_path, signals.gated_period(GATE_SHARES))
    lines = path.read_text().splitlines()
    row = len(lines) // 2
    lines[row] = " ".join(lines[row].split()[:-1] + [garbled])
    path.write_text("\n".join(lines) + "\n")
    done = run_cli(str(path), "--mode", "slow", "--vin", "4.0", "--iload", "0.3", "--gate")
    assert done.returncode != 0
    assert "nodewave:" in done.stderr and "gate_" not in done.stdout


def test_no_gate_current_fails_rather_than_printing_zero(tmp_path):
    columns = signals.gated_period(GATE_SHARES)
    columns[signals.GATE] = np.zeros_like(columns["time"])
    done = run_cli(str(write_gate(tmp_path, columns)), "--mode", "slow", "--vin", "4.0", "--iload", "0.3", "--gate")
    assert done.returncode != 0
    assert "no gate current" in done.stderr
