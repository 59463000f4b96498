#!/usr/bin/env python3
"""Long records on the model through the conversion block: full windows at one temperature, or 1 C sweeps."""

import argparse
import math
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
TESTBENCH = ROOT / "benches" / "model" / "tb_records.sv"
SOURCES = [ROOT / "model" / "thermo_model.sv", ROOT / "rtl" / "thermo_convert.sv"]
PARAMETERS = ("CURRENT_27", "CURRENT_LINEAR", "CURRENT_QUADRATIC", "RAMP_CAPACITANCE", "DEAD_CHARGE_27",
              "DEAD_LINEAR", "DEAD_QUADRATIC", "ALLAN_DEVIATION", "VREF_V")
LSB_C = 1 / 128


class RecordError(Exception):
    pass


def read_parameters(path):
    """The parameter set that the model bench wrote for its corner."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: missing; run the model bench at this corner first")
    found = {}
    for line in path.read_text().split("\n"):
        if not line.strip():
            continue
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not match:
            raise RecordError(f"{path}: unreadable line {line.strip()!r}")
        try:
            found[match[1]] = float(match[2])
        except ValueError:
            raise RecordError(f"{path}: {match[1]} is not a number") from None
    if missing := [name for name in PARAMETERS if name not in found]:
        raise RecordError(f"{path}: no value for {', '.join(missing)}")
    return {name: found[name] for name in PARAMETERS}


def read_points(text):
    """(trim words, [(temperature, count, TEMP in LSB)]) from the testbench's lines."""
    trim, points, ended = None, [], False
    for line in text.split("\n"):
        words = line.split()
        if not words:
            continue
        if words[0].startswith("ERROR"):
            raise RecordError(line.strip())
        try:
            if words[0] == "trim" and len(words) == 5:
                trim = tuple(int(word) for word in words[1:])
            elif words[0] == "point" and len(words) == 4:
                points.append((float(words[1]), int(words[2]), int(words[3])))
            elif words[0] == "end" and len(words) == 1:
                ended = True
        except ValueError:
            raise RecordError(f"unreadable line {line.strip()!r}") from None
    if trim is None or not points or not ended:
        raise RecordError("the record is incomplete")
    return trim, points


def errors_c(points):
    return [lsb * LSB_C - temp for temp, _, lsb in points]


def summary(points):
    """Mean error, its standard deviation and the largest error in C, and the temperature of the largest."""
    errors = errors_c(points)
    mean = sum(errors) / len(errors)
    spread = math.sqrt(sum((error - mean) ** 2 for error in errors) / len(errors))
    worst = max(range(len(errors)), key=lambda index: abs(errors[index]))
    return mean, spread, errors[worst], points[worst][0]


def run(parameters, sweep, conversions, hold_temp_c, seed):
    with tempfile.TemporaryDirectory() as folder:
        image = Path(folder) / "tb_records"
        options = [f"-Ptb_records.{name}={value:.12g}" for name, value in parameters.items()]
        options += [f"-Ptb_records.SWEEP={int(sweep)}", f"-Ptb_records.CONVERSIONS={conversions}",
                    f"-Ptb_records.HOLD_TEMP_C={hold_temp_c}", f"-Ptb_records.SEED={seed}"]
        command = ["iverilog", "-g2012", "-I", str(ROOT / "rtl"), "-I", str(ROOT / "model"), "-o", str(image)]
        compiled = subprocess.run(command + options + [str(TESTBENCH), *map(str, SOURCES)],
                                  capture_output=True, text=True)
        if compiled.returncode != 0:
            raise RecordError(f"iverilog failed: {compiled.stderr.strip()}")
        result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
        if result.returncode != 0:
            raise RecordError(f"vvp exited with {result.returncode}: {result.stdout[-500:]}")
        return read_points(result.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", help="model_params.txt from the model bench's run at the corner")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--sweep", action="store_true", help="one conversion at every degree from -40 to 85 C")
    parser.add_argument("--conversions", type=int, default=1000)
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--out", help="CSV of every point, for the plots")
    args = parser.parse_args(argv)
    try:
        trim, points = run(read_parameters(args.params), args.sweep, args.conversions, args.temp, args.seed)
        mean, spread, worst, worst_temp = summary(points)
    except RecordError as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    if args.out:
        rows = ["temp_c,count,temp_lsb,error_c"]
        rows += [f"{temp:g},{count},{lsb},{error:.6f}" for (temp, count, lsb), error in zip(points, errors_c(points))]
        Path(args.out).parent.mkdir(parents=True, exist_ok=True)
        Path(args.out).write_text("\n".join(rows) + "\n")
    what = "1 C sweep from -40 to 85 C" if args.sweep else f"{len(points)} full-window conversions at {args.temp:g} C"
    print(f"{args.corner}: {what}, model, trim counts {trim[0]} and {trim[1]}, TRIM_GAIN {trim[3]}, seed {args.seed}")
    print(f"{args.corner}: mean error {mean:+.4f} C, standard deviation {spread:.4f} C, "
          f"largest {worst:+.4f} C at {worst_temp:g} C")
    return 0


if __name__ == "__main__":
    sys.exit(main())
