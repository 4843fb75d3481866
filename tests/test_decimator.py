import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
RATIO = 64
LATENCY = 3
WIDTH = 20
MASK = (1 << WIDTH) - 1


# MODELS OF THE DECIMATOR

def sinc3_response():
    boxcar = np.ones(RATIO, dtype=np.int64)
    return np.convolve(np.convolve(boxcar, boxcar), boxcar)


def reference(bits):
    """Direct convolution as the Icarus bench does it: bits before reset are 0."""
    signs = 2 * np.asarray(bits, dtype=np.int64) - 1
    filtered = np.convolve(signs, sinc3_response())
    edges = np.arange(RATIO - 1, len(bits), RATIO)
    return [int(filtered[edge - LATENCY]) for edge in edges]


def signed(word):
    return word - (1 << WIDTH) if word >> (WIDTH - 1) else word


def hogenauer(bits):
    """Cycle model of the RTL: integrators, counter and combs, all modulo 2^20."""
    integrator1 = integrator2 = integrator3 = 0
    delay1 = delay2 = delay3 = 0
    words = []
    for edge, bit in enumerate(bits):
        if edge % RATIO == RATIO - 1:
            comb1 = (integrator3 - delay1) & MASK
            comb2 = (comb1 - delay2) & MASK
            comb3 = (comb2 - delay3) & MASK
            delay1, delay2, delay3 = integrator3, comb1, comb2
            words.append(signed(comb3))
        integrator1, integrator2, integrator3 = (
            (integrator1 + (1 if bit else -1)) & MASK,
            (integrator2 + integrator1) & MASK,
            (integrator3 + integrator2) & MASK,
        )
    return words


def extremes(seed):
    rng = np.random.default_rng(seed)
    return np.concatenate([
        np.ones(5 * RATIO, dtype=int),
        np.zeros(5 * RATIO, dtype=int),
        rng.integers(0, 2, 40 * RATIO),
        np.ones(4 * RATIO, dtype=int),
        (rng.random(20 * RATIO) < 0.97).astype(int),
    ])


# ICARUS BENCH

def simulate(tmp_path, bench, plusargs=(), rtl=ROOT / "rtl" / "sinc3_decimator.sv"):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    binary = tmp_path / f"{bench}.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-o", str(binary), str(rtl), str(ROOT / "benches" / f"{bench}.sv")],
        check=True, capture_output=True, text=True,
    )
    result = subprocess.run(["vvp", "-n", str(binary), *plusargs], capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return {name: int(value) for name, value in re.findall(r"^(\w+) = (-?\d+)$", result.stdout, re.M)}


def run_bench(tmp_path, cases, **options):
    plusargs = [f"+case{index}={path}" for index, path in enumerate(cases)]
    figures = simulate(tmp_path, "decimator_tb", plusargs, **options)
    assert set(figures) == {"failures", "checked"}, figures
    return figures["failures"], figures["checked"]


def write_bits(path, bits):
    path.write_text("# made by tests/test_decimator.py\n" + "".join(f"{bit}\n" for bit in bits))
    return path


# TESTS

def test_response():
    response = sinc3_response()
    assert len(response) == 190
    assert response.sum() == 1 << 18
    assert np.array_equal(response, response[::-1])


def test_reference_matches_hogenauer():
    bits = extremes(3)
    words = reference(bits)
    assert hogenauer(bits) == words
    assert max(words) == 1 << 18 and min(words) == -(1 << 18)


def test_bench_passes_extremes(tmp_path):
    bits = extremes(5)
    failures, checked = run_bench(tmp_path, [write_bits(tmp_path / "extremes.txt", bits)])
    assert (failures, checked) == (0, len(bits) // RATIO)


def test_bench_catches_planted_fault(tmp_path):
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(ROOT / "rtl" / "sinc3_decimator.sv", copy / "rtl")
    patch = ROOT / "tests" / "faults" / "decimator_comb_delay.patch"
    subprocess.run(["git", "apply", str(patch)], cwd=copy, check=True, capture_output=True)
    bits = write_bits(tmp_path / "extremes.txt", extremes(7))
    failures, checked = run_bench(tmp_path, [bits], rtl=copy / "rtl" / "sinc3_decimator.sv")
    assert failures > 0 and checked > 0


def test_bench_rejects_bad_line(tmp_path):
    bad = tmp_path / "bad.txt"
    bad.write_text("0\n1\n2\n")
    try:
        run_bench(tmp_path, [bad])
    except AssertionError as error:
        assert "not a lone 0 or 1" in str(error)
    else:
        raise AssertionError("the bench accepted a line that is not a bit")


def test_reset_bench_clears_outputs(tmp_path):
    assert simulate(tmp_path, "decimator_reset_tb")["unknown_outputs"] == 0
