"""Agreement bench: the transistor modulator and the model at +0.3 and -0.6 FS, 200 bits each from reset."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from lowfeed import agree, blocks  # noqa: E402
from lowfeed.measure import read_wrdata  # noqa: E402


def record(level, header, netlist, folder):
    """One transistor record in a folder of its own: the dc bench at this input, fast mode."""
    worker = os.path.join(folder, f"xin_{level:+.1f}")
    os.makedirs(worker, exist_ok=True)
    deck = blocks.deck("dc.sp", worker, header, netlist, parameters={"xin": level, "slow": 0})
    blocks.ngspice(deck, worker)
    return read_wrdata(os.path.join(worker, "dc.txt"))


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("agree: SIGNOFF_DIR is not set")
    try:
        params, _ = blocks.measure(folder)
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.path.join(folder, "cells_once.spice")

        # TRANSISTOR RECORDS, SIDE BY SIDE
        with ThreadPoolExecutor(max_workers=2) as pool:
            records = list(pool.map(lambda level: record(level, header, netlist, folder), agree.LEVELS))

        transistor = [agree.transistor_mean(data, params) for data in records]
        modelled = [agree.model_mean(params, level) for level in agree.LEVELS]
    except (blocks.SimulationError, ValueError, KeyError, OSError) as error:
        sys.exit(f"agree: {error}")

    print(f"mean_diff_fs = {agree.difference(transistor, modelled):.6f}")
    for level, t, m in zip(agree.LEVELS, transistor, modelled):
        tag = f"{'p' if level > 0 else 'm'}{abs(level) * 10:.0f}"
        print(f"transistor_mean_{tag}_fs = {t:.6f}")
        print(f"model_mean_{tag}_fs = {m:.6f}")
    for name in ("a1", "a1_dac", "g1", "offset_v"):
        print(f"{name} = {params[name]:.6g}")


if __name__ == "__main__":
    main()
