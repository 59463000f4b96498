#!/usr/bin/env python3
"""f27 of the core as built and with the comparator's first stage swapped, for one mismatch sample."""

import importlib.util
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
spec = importlib.util.spec_from_file_location("model_run", ROOT / "benches" / "model" / "run.py")
model_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_run)

# first-stage nets as the extraction names them, and as the comparator's own subcircuit does
EXTRACTED = {"ramp": "ramp", "vref": "vref", "d1": "xosc_xcmp_d1", "d2": "xosc_xcmp_d2", "vss": "vss"}
SCHEMATIC = {"ramp": "inp", "vref": "inn", "d1": "d1", "d2": "d2", "vss": "vss"}


def swap_stage(lines, nets):
    """Swaps the roles of the input devices and of the mirror load's two sides, line by line.

    Each input device takes the other gate and the other drain, and each load device the other
    drain, so every mismatched device of the first stage sits in its partner's place and the
    stage's offset changes sign while its polarity stays. The lines keep their order, so every
    device keeps its own mismatch draw.
    """
    inputs = {nets["ramp"]: 0, nets["vref"]: 0}
    loads = 0
    out = []
    pair = {nets["d1"]: nets["d2"], nets["d2"]: nets["d1"]}
    for line in lines:
        fields = line.split()
        if not fields or not fields[0].lower().startswith("x") or len(fields) < 6:
            out.append(line)
            continue
        drain, gate, source = (name.lower() for name in fields[1:4])
        ends = [index for index, name in ((1, drain), (3, source)) if name in pair]
        if gate in inputs and len(ends) == 1:
            inputs[gate] += 1
            fields[2] = nets["vref"] if gate == nets["ramp"] else nets["ramp"]
        elif gate == nets["d1"] and len(ends) == 1 and nets["vss"] in (drain, source):
            loads += 1
        else:
            out.append(line)
            continue
        index = ends[0]
        fields[index] = pair[fields[index].lower()]
        out.append(" ".join(fields))
    if inputs[nets["ramp"]] == 0 or inputs[nets["ramp"]] != inputs[nets["vref"]] or loads < 2:
        raise model_run.BenchError(f"first stage not found: {inputs[nets['ramp']]} RAMP and "
                                   f"{inputs[nets['vref']]} VREF input devices, {loads} load devices")
    return out


def swapped_netlist(text):
    """The netlist with the comparator's first stage swapped, in the extracted core or in the
    comparator's own subcircuit, whichever holds it."""
    lines = [line.lower() if line.strip().lower().startswith("x") else line for line in text.split("\n")]
    match = None
    for index, line in enumerate(lines):
        if re.match(r"\s*\.subckt\s+comparator\b", line, re.IGNORECASE):
            match = index
            break
    if match is None:
        return "\n".join(swap_stage(lines, EXTRACTED))
    end = next(index for index in range(match, len(lines)) if re.match(r"\s*\.ends", lines[index], re.IGNORECASE))
    return "\n".join(lines[:match + 1] + swap_stage(lines[match + 1:end], SCHEMATIC) + lines[end:])


def frequency(folder, name, header, netlist):
    text = model_run.compose(ROOT / "benches" / "osc.sp", header, netlist)
    run = model_run.run_spice(folder, name, text)
    log = (run / f"{name}.log").read_text(errors="replace")
    values = re.findall(r"^freq_mhz\s*=\s*(\S+)", log, re.MULTILINE)
    if len(values) != 1:
        raise model_run.BenchError(f"{name}: {len(values)} freq_mhz lines in the log")
    value = float(values[0])
    if not (math.isfinite(value) and value > 0):
        raise model_run.BenchError(f"{name}: freq_mhz = {values[0]}")
    return value


def main():
    folder = Path(model_run.environment("SIGNOFF_DIR"))
    header = model_run.environment("SIGNOFF_HEADER")
    netlist = Path(model_run.environment("SIGNOFF_NETLIST"))
    swapped = folder / "swapped.spice"
    swapped.write_text(swapped_netlist(netlist.read_text(errors="replace")))
    built = frequency(folder, "built", header, netlist)
    turned = frequency(folder, "swapped", header, swapped)
    print(f"f27_built_mhz = {built:.7g}")
    print(f"f27_swapped_mhz = {turned:.7g}")
    print(f"comparator_offset_pct = {100 * (built - turned) / (built + turned):.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except model_run.BenchError as error:
        print(f"comparator_share: {error}", file=sys.stderr)
        sys.exit(1)
