# Pomelo model figures

import argparse
import re
import sys

from model_params import ParameterError as FigureError
from model_params import finite as number

MODEL_KEYS = ("model_code", "model_bw_mhz", "model_hd3_250_dbc")
RESULT = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$")


def parse_model(text):
    """Take the three result lines of the model trim bench, each exactly once."""
    found = {}
    for line in text.splitlines():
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
    code = found["model_code"]
    if code != int(code) or not 0 <= code <= 31:
        raise FigureError(f"model_code {code} is not a code from 0 to 31")
    found["model_code"] = int(code)
    if found["model_bw_mhz"] <= 0:
        raise FigureError(f"model_bw_mhz {found['model_bw_mhz']} is not a bandwidth")
    return found


def parse_confirmation(text, code):
    """Take the transistors' bandwidth at the model's code from the
    confirmation deck's log."""
    bandwidth = None
    ran_code = None
    for line in text.splitlines():
        if "Error" in line or "error:" in line:
            raise FigureError(f"ngspice reported: {line.strip()[-160:]}")
        words = line.split()
        if words[:2] == ["confirm", "code"]:
            if len(words) != 3:
                raise FigureError(f"garbled line '{line}'")
            ran_code = number(words[2], "confirm code")
        elif words[:2] == ["confirm", "bandwidth_mhz"]:
            if len(words) != 3 or bandwidth is not None:
                raise FigureError(f"garbled or repeated line '{line}'")
            bandwidth = number(words[2], "transistor bandwidth")
    if ran_code is None or bandwidth is None:
        raise FigureError("the confirmation printed no code or no bandwidth")
    if ran_code != code:
        raise FigureError(f"the confirmation ran code {ran_code}, the model chose {code}")
    if bandwidth <= 0:
        raise FigureError(f"transistor bandwidth {bandwidth} is not a bandwidth")
    return bandwidth


def figures(model, transistor_bw):
    error = abs(model["model_bw_mhz"] - transistor_bw)/transistor_bw*100
    return [
        f"model_code = {model['model_code']}",
        f"transistor_bw_mhz = {transistor_bw:.3f}",
        f"model_bw_mhz = {model['model_bw_mhz']:.3f}",
        f"bw_err_pct = {error:.3f}",
        f"hd3_250_dbc = {model['model_hd3_250_dbc']:.2f}",
    ]


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as problem:
        raise FigureError(str(problem)) from None


def main(arguments=None):
    parser = argparse.ArgumentParser(description="read the model's code, or print the model's five figures")
    parser.add_argument("step", choices=("code", "report"))
    parser.add_argument("--model-log", required=True)
    parser.add_argument("--confirm-log")
    options = parser.parse_args(arguments)

    try:
        model = parse_model(read(options.model_log))
        if options.step == "code":
            print(model["model_code"])
            return 0
        if not options.confirm_log:
            raise FigureError("the report needs --confirm-log")
        transistor_bw = parse_confirmation(read(options.confirm_log), model["model_code"])
    except FigureError as problem:
        print(f"model_figures: {problem}", file=sys.stderr)
        return 1

    print("\n".join(figures(model, transistor_bw)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
