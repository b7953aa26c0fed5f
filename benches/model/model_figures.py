# Pomelo model figures

import argparse
import re
import sys

from model_params import ParameterError as FigureError
from model_params import finite as number

MODEL_KEYS = ("model_code", "model_hd3_250_dbc")
RESULT = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$")
POINT = re.compile(r"^model point (\w+) code (\S+) temperature (\S+) vdd (\S+) bw_mhz (\S+)\s*$")
CONFIRM = re.compile(r"^confirm (\w+) code (\S+) temperature (\S+) vdd (\S+) bandwidth_mhz (\S+)\s*$")


def read_point(match, what):
    name, code, temperature, vdd, bandwidth = match.groups()
    code = number(code, f"{what} {name} code")
    if code != int(code) or not 0 <= code <= 31:
        raise FigureError(f"{what} {name}: code {code} is not a code from 0 to 31")
    bandwidth = number(bandwidth, f"{what} {name} bandwidth")
    if bandwidth <= 0:
        raise FigureError(f"{what} {name}: {bandwidth} is not a bandwidth")
    return name, {"code": int(code), "temperature": number(temperature, f"{what} {name} temperature"),
                  "vdd": number(vdd, f"{what} {name} vdd"), "bw_mhz": bandwidth}


def parse_model(text):
    """Take the two result lines of the model trim bench, each exactly once,
    and its points, each name once."""
    found = {}
    points = {}
    for line in text.splitlines():
        match = POINT.match(line)
        if match:
            name, point = read_point(match, "model point")
            if name in points:
                raise FigureError(f"the model printed point {name} twice")
            points[name] = point
            continue
        match = RESULT.match(line)
        if not match or match.group(1) not in MODEL_KEYS:
            continue
        key = match.group(1)
        if key in found:
            raise FigureError(f"the model printed {key} twice")
        found[key] = number(match.group(2), key)
    for key in MODEL_KEYS:
        if key not in found:
            raise FigureError(f"the model printed no {key}")
    if not points:
        raise FigureError("the model printed no points")
    code = found["model_code"]
    if code != int(code) or not 0 <= code <= 31:
        raise FigureError(f"model_code {code} is not a code from 0 to 31")
    found["model_code"] = int(code)
    found["points"] = points
    return found


def parse_confirmation(texts):
    """Take the transistors' bandwidth at each point from the confirmation
    decks' logs."""
    points = {}
    for text in texts:
        for line in text.splitlines():
            if "Error" in line or "error:" in line:
                raise FigureError(f"ngspice reported: {line.strip()[-160:]}")
            if not line.startswith("confirm"):
                continue
            match = CONFIRM.match(line)
            if not match:
                raise FigureError(f"garbled line '{line}'")
            name, point = read_point(match, "confirmation")
            if name in points:
                raise FigureError(f"the confirmation ran point {name} twice")
            points[name] = point
    return points


def compare(model, transistors):
    """Pair every model point with the transistors at the same code,
    temperature and supply, as (name, model MHz, transistor MHz, error %)."""
    rows = []
    for name, point in model["points"].items():
        if name not in transistors:
            raise FigureError(f"the confirmation did not run point {name}")
        other = transistors[name]
        if point["code"] != other["code"]:
            raise FigureError(f"point {name}: the confirmation ran code {other['code']}, the model {point['code']}")
        for key in ("temperature", "vdd"):
            if abs(point[key] - other[key]) > 1e-6:
                raise FigureError(f"point {name}: the confirmation ran {key} {other[key]}, the model {point[key]}")
        error = abs(point["bw_mhz"] - other["bw_mhz"])/other["bw_mhz"]*100
        rows.append((name, point, other["bw_mhz"], error))
    return rows


def figures(model, transistors):
    rows = compare(model, transistors)
    print("model_figures: point, code, C, V, transistors MHz, model MHz, error %", file=sys.stderr)
    for name, point, transistor_bw, error in rows:
        print(f"model_figures:   {name:10s} {point['code']:2d} {point['temperature']:6g} {point['vdd']:5g} "
              f"{transistor_bw:9.3f} {point['bw_mhz']:9.3f} {error:7.3f}", file=sys.stderr)
    name, point, transistor_bw, error = max(rows, key=lambda row: row[3])
    lines = [
        f"model_code = {model['model_code']}",
        f"transistor_bw_mhz = {transistor_bw:.3f}",
        f"model_bw_mhz = {point['bw_mhz']:.3f}",
        f"bw_err_pct = {error:.3f}",
    ]
    lines += [f"bw_err_{name}_pct = {error:.3f}" for name, point, transistor_bw, error in rows]
    lines.append(f"hd3_250_dbc = {model['model_hd3_250_dbc']:.2f}")
    return lines


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as problem:
        raise FigureError(str(problem)) from None


def main(arguments=None):
    parser = argparse.ArgumentParser(description="list the model's points, or print the model's figures")
    parser.add_argument("step", choices=("points", "report"))
    parser.add_argument("--model-log", required=True)
    parser.add_argument("--confirm-log", action="append", default=[])
    options = parser.parse_args(arguments)

    try:
        model = parse_model(read(options.model_log))
        if options.step == "points":
            for name, point in model["points"].items():
                print(f"{name} {point['code']} {point['temperature']:g} {point['vdd']:g}")
            return 0
        if not options.confirm_log:
            raise FigureError("the report needs --confirm-log")
        transistors = parse_confirmation([read(path) for path in options.confirm_log])
        lines = figures(model, transistors)
    except FigureError as problem:
        print(f"model_figures: {problem}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
