"""Directed Icarus tests of the edge sequencer."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "edge_sequencer.sv", ROOT / "tests" / "rtl" / "sequencer_tb.sv"]


def run_bench(folder):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog or vvp is not installed")

    image = folder / "sequencer_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(s) for s in SOURCES],
                              capture_output=True, text=True, cwd=folder)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr

    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def summary(text, name):
    # The last summary line counts, so that a stray earlier print cannot pass.
    found = re.findall(rf"^{name} = (\d+)\s*$", text, re.MULTILINE)
    assert found, f"no '{name} = N' line in the bench output:\n{text}"
    return int(found[-1])


@pytest.fixture(scope="module")
def bench_output(tmp_path_factory):
    return run_bench(tmp_path_factory.mktemp("sequencer_rtl"))


def test_no_failures(bench_output):
    assert summary(bench_output, "failures") == 0, bench_output


def test_no_unknown_outputs(bench_output):
    assert summary(bench_output, "unknown_outputs") == 0, bench_output


def test_summary_parser_rejects_missing_line():
    with pytest.raises(AssertionError):
        summary("case: slow periods\nunknown_outputs = 0\n", "failures")
    assert summary("failures = 0\nfailures = 3\n", "failures") == 3
