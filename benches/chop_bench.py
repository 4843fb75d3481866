"""Chop bench: a transistor record with a half at chop low and a half at chop high, each read by the
agreement bench's corrected mean, with the block coefficients of the same corner."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import numpy as np  # noqa: E402

from lowfeed import agree, blocks, chop, model  # noqa: E402
from lowfeed.measure import column, edges, logic_threshold, read_wrdata, sample_at, sampled_swing  # noqa: E402

BITS = 64


def record(header, netlist, folder):
    """The chopped record in a folder of its own; its printed figures and its data."""
    worker = os.path.join(folder, "record")
    os.makedirs(worker, exist_ok=True)
    level = float(os.environ.get("SIGNOFF_XIN", "0"))
    deck = blocks.deck("chop.sp", worker, header, netlist, parameters={"xin": level, "nbits": BITS})
    figures = blocks.ngspice(deck, worker)
    return figures, read_wrdata(os.path.join(worker, "chop.txt"))


def coefficients(folder):
    worker = os.path.join(folder, "blocks")
    os.makedirs(worker, exist_ok=True)
    params, _ = blocks.measure(worker, log=lambda *args: None)
    return params


def halves(data):
    """The record up to the swap, and the whole record, whose last reset is the swap's clear."""
    rst = column(data, "rst")
    high = rst > 0.5 * rst.max()
    released = next(i for i in range(1, high.size) if high[i - 1] and not high[i])
    swap = next(i for i in range(released, high.size) if high[i])
    first = {name: values[:swap] for name, values in data.items()}
    return first, data


def peaks(data, start):
    """Each integrator's differential peak and its highest single-ended output after `start`, read
    at the strobes, where the phase-2 spike is gone."""
    time, clk = data["time"], column(data, "clk")
    strobes = edges(time, clk, logic_threshold(data), rising=False)
    strobes = strobes[strobes > start]
    found = {}
    for name in ("w1", "w2"):
        plus, minus = column(data, name + "p"), column(data, name + "n")
        peak = sampled_swing(time, plus, minus, clk, start, time[-1])
        top = max(sample_at(time, plus, strobes).max(), sample_at(time, minus, strobes).max())
        found[name] = (peak, top)
    return found


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("chop: SIGNOFF_DIR is not set")
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = blocks.cells(os.environ["SIGNOFF_NETLIST"], folder)

        # RECORD AND BLOCK COEFFICIENTS, SIDE BY SIDE
        with ThreadPoolExecutor(max_workers=2) as pool:
            pending = pool.submit(record, header, netlist, folder)
            params = coefficients(folder)
            figures, data = pending.result()

        straight, crossed = halves(data)
        low = agree.transistor_mean(straight, params, BITS)
        high = agree.transistor_mean(crossed, params, BITS)
        offset, chopped = chop.split(low, high)
        floor = chop.resolution(params, np.linspace(-2e-3, 2e-3, 21), BITS)
    except (blocks.SimulationError, ValueError, KeyError, OSError, StopIteration) as error:
        sys.exit(f"chop: {error}")

    volts = model.FULL_SCALE * 1e6
    print(f"half_low_fs = {low:.8f}")
    print(f"half_high_fs = {high:.8f}")
    print(f"offset_uv = {offset * volts:.3f}")
    print(f"chopped_offset_uv = {abs(chopped) * volts:.3f}")
    print(f"model_resolution_uv = {floor * volts:.3f}")
    for name in ("ota1_ocm_v", "ota1_icm_v", "ota2_ocm_v", "ota2_icm_v", "ota1_tail_vsd_v", "ota2_tail_vsd_v"):
        print(f"{name} = {figures[name]:.6f}")
    for name, (peak, top) in peaks(crossed, straight["time"][-1]).items():
        print(f"{name}_peak_v = {peak:.6f}")
        print(f"{name}_top_v = {top:.6f}")


if __name__ == "__main__":
    main()
