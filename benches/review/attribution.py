#!/usr/bin/env python3
"""Bow of the ramp current against the bow of the whole oscillator, and the dead time's parts."""

import importlib.util
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
spec = importlib.util.spec_from_file_location("model_run", ROOT / "benches" / "model" / "run.py")
model_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_run)

TEMPS = (-40.0, 27.0, 85.0)


def bow_c(low, mid, high):
    """T_lin at 27 C less 27 C, with the two-point line through -40 and 85 C."""
    if high == low:
        raise model_run.BenchError("no span between -40 and 85 C")
    return -40.0 + 125.0 * (mid - low) / (high - low) - 27.0


def attribute(current, osc):
    """Bows and dead-time parts from the held-ramp currents and the oscillator's periods, both by
    temperature."""
    iramp = [r["iramp_ua"] for r in current]
    freq = [1e3 / r["period_ns"] for r in osc]
    figures = {
        "bow_current_c": bow_c(*iramp),
        "bow_osc_c": bow_c(*freq),
    }
    figures["bow_dead_c"] = figures["bow_osc_c"] - figures["bow_current_c"]
    for r, i in zip(osc, iramp):
        tag = "m40" if r["temp_c"] < 0 else f"{r['temp_c']:.0f}"
        dead = r["period_ns"] - r["ramp_ns"]
        figures[f"iramp_{tag}_ua"] = i
        figures[f"freq_{tag}_mhz"] = 1e3 / r["period_ns"]
        figures[f"dead_{tag}_ns"] = dead
        figures[f"dead_{tag}_pct"] = 100 * dead / r["period_ns"]
        figures[f"delay_{tag}_ns"] = r["delay_ns"]
        figures[f"width_{tag}_ns"] = r["width_ns"]
        figures[f"rest_{tag}_ns"] = dead - r["delay_ns"] - r["width_ns"]
        figures[f"charge_{tag}_fc"] = dead * i
        figures[f"start_{tag}_mv"] = r["start_mv"]
    return figures


def main():
    folder = Path(model_run.environment("SIGNOFF_DIR"))
    header = model_run.environment("SIGNOFF_HEADER")
    netlist = model_run.environment("SIGNOFF_NETLIST")

    core = folder / "core_ramp.spice"
    core.write_text(model_run.ramp_core(netlist))
    bench = ROOT / "benches" / "review"
    text = model_run.compose(bench / "attribution_current.sp", header, netlist, extra=[core])
    run = model_run.run_spice(folder, "current", text)
    current = model_run.read_records(run / "current.txt", ("temp_c", "iramp_ua"), 3)
    model_run.check_temps(current, TEMPS, run / "current.txt")

    text = model_run.compose(bench / "attribution_osc.sp", header, netlist)
    run = model_run.run_spice(folder, "osc", text)
    names = ("temp_c", "period_ns", "ramp_ns", "delay_ns", "width_ns", "start_mv")
    osc = model_run.read_records(run / "osc.txt", names, 3)
    model_run.check_temps(osc, TEMPS, run / "osc.txt")

    figures = attribute(current, osc)
    for name, value in figures.items():
        if not math.isfinite(value):
            raise model_run.BenchError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except model_run.BenchError as error:
        print(f"attribution: {error}", file=sys.stderr)
        sys.exit(1)
