import shutil
from pathlib import Path

import pytest

from measure import stress

CASE = Path(__file__).resolve().parent / "cases" / "stress"


def run(folder, capsys):
    code = stress.main([str(folder)])
    output = capsys.readouterr()
    figures = {}
    for line in output.out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return code, figures, output.err


def case_copy(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASE, folder)
    return folder


def test_known_case_gives_each_largest_voltage(capsys):
    code, figures, _ = run(CASE, capsys)
    assert code == 0
    assert figures["thin_vds_max_v"] == pytest.approx(3.0, abs=1e-4)
    assert figures["thin_vgs_max_v"] == pytest.approx(1.7, abs=1e-4)
    assert figures["thin_vgd_max_v"] == pytest.approx(2.2, abs=1e-4)
    assert figures["thin_vgb_max_v"] == pytest.approx(1.7, abs=1e-4)
    assert figures["thin_max_v"] == pytest.approx(3.0, abs=1e-4)


def test_thick_devices_and_bench_devices_are_left_out():
    devices = stress.thin_devices((CASE / "stress_devices.txt").read_text())
    assert [device.name for device in devices] == ["xdut.xa", "xdut.xsub.xb"]
    assert devices[1] == stress.Device("xdut.xsub.xb", "xdut.d2", "xdut.g2", "vdd", "vdd")


def test_pmos_voltages_count_by_magnitude():
    device = stress.Device("p", "d", "g", "s", "s")
    found = stress.stresses(device, {"d": 0.2, "g": 0.1, "s": 1.8})
    assert found == pytest.approx({"vds": 1.6, "vgs": 1.7, "vgd": 0.1, "vgb": 1.7})


@pytest.mark.parametrize("first, second", [(3.0, 2.0), (2.0, 3.0)])
def test_worst_takes_the_larger_phase_in_either_order(first, second):
    device = stress.Device("n", "d", "g", "0", "0")
    found = stress.worst([device], {1: {"0": 0.0, "d": first, "g": 0.5}, 2: {"0": 0.0, "d": second, "g": 0.5}})
    value, name, phase = found["vds"]
    assert value == pytest.approx(3.0)
    assert phase == (1 if first > second else 2)
    assert found["vgd"][0] == pytest.approx(2.5)


@pytest.mark.parametrize("order", [("low", "high"), ("high", "low")])
def test_worst_takes_the_larger_device_in_either_order(order):
    drains = {"low": 1.2, "high": 2.4}
    devices = [stress.Device(name, name, "g", "0", "0") for name in order]
    found = stress.worst(devices, {1: {"0": 0.0, "g": 0.0, **drains}})
    assert found["vds"][:2] == (pytest.approx(2.4), "high")


def test_missing_phase_file_fails(tmp_path, capsys):
    folder = case_copy(tmp_path)
    (folder / "stress_phase_2").unlink()
    code, figures, error = run(folder, capsys)
    assert code != 0 and not figures
    assert "stress_phase_2" in error


def test_missing_listing_fails(tmp_path, capsys):
    folder = case_copy(tmp_path)
    (folder / "stress_devices.txt").unlink()
    code, figures, _ = run(folder, capsys)
    assert code != 0 and not figures


def test_listing_without_thin_devices_fails(tmp_path, capsys):
    folder = case_copy(tmp_path)
    text = (folder / "stress_devices.txt").read_text()
    (folder / "stress_devices.txt").write_text(text.replace("nfet_01v8 ", "nfet_g5v0d10v5 ").replace("_01v8_hvt", "_g5v0d10v5"))
    code, figures, error = run(folder, capsys)
    assert code != 0 and not figures
    assert "no thin-oxide" in error


def test_garbled_device_line_fails(tmp_path, capsys):
    folder = case_copy(tmp_path)
    text = (folder / "stress_devices.txt").read_text()
    (folder / "stress_devices.txt").write_text(text.replace("xdut.d1 xdut.g1 0 0 xdut.xa:nshort_model l=", "xdut.d1"))
    code, figures, _ = run(folder, capsys)
    assert code != 0 and not figures


def test_truncated_raw_file_fails(tmp_path, capsys):
    folder = case_copy(tmp_path)
    text = (folder / "stress_phase_1").read_text()
    (folder / "stress_phase_1").write_text(text[: text.rindex(" 2\t")])
    code, figures, error = run(folder, capsys)
    assert code != 0 and not figures
    assert "raw file" in error


def test_unreadable_number_fails(tmp_path, capsys):
    folder = case_copy(tmp_path)
    text = (folder / "stress_phase_1").read_text()
    (folder / "stress_phase_1").write_text(text.replace("\t0.8\n", "\tnumber\n", 1))
    code, figures, _ = run(folder, capsys)
    assert code != 0 and not figures


def test_device_node_without_voltage_fails(tmp_path, capsys):
    folder = case_copy(tmp_path)
    text = (folder / "stress_devices.txt").read_text()
    (folder / "stress_devices.txt").write_text(text.replace("xdut.d1 xdut.g1", "xdut.gone xdut.g1"))
    code, figures, error = run(folder, capsys)
    assert code != 0 and not figures
    assert "xdut.gone" in error


def test_phase_still_moving_fails(tmp_path, capsys):
    folder = case_copy(tmp_path)
    text = (folder / "stress_phase_1").read_text()
    (folder / "stress_phase_1").write_text(text.replace("\t3.0\n", "\t2.9\n", 1))
    code, figures, error = run(folder, capsys)
    assert code != 0 and not figures
    assert "not settled" in error


def test_phase_moving_under_ten_millivolts_passes(tmp_path, capsys):
    folder = case_copy(tmp_path)
    text = (folder / "stress_phase_1").read_text()
    (folder / "stress_phase_1").write_text(text.replace("\t3.0\n", "\t2.995\n", 1))
    code, figures, _ = run(folder, capsys)
    assert code == 0
    assert figures["thin_vds_max_v"] == pytest.approx(3.0, abs=1e-4)
