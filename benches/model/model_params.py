# Pomelo model parameter writer

import argparse
import math
import re
import sys

import numpy as np

CODES = (3, 16, 28)
TONE_CODE = 16
TONE_HZ = 80e6
SECTIONS = (1, 2, 3)
FITTED = ("f0_mhz", "q", "zero_mhz", "gain")
UNIT_PREFIXES = {1: "xnbias1fixed", 2: "xnbias1fixed", 3: "xnbiasfixed"}
UNIT_CELL = "pomelo_bias_dac1"
ZERO_REACH = 100
FIT_ERROR_LIMIT = 0.02
KELVIN = 273.15

# Fit conditions and the suffix of their keys. The outer temperatures are
# fitted at the middle supply and the outer supplies at the middle
# temperature, so the four crossings stay out of every fit.
CONDITIONS = {"middle": "", "cold": "_cold", "hot": "_hot", "low": "_low", "high": "_high"}


class ParameterError(Exception):
    pass


def finite(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ParameterError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ParameterError(f"{what}: '{text}' is not finite")
    return value


def check_log(text):
    # Refuse any ngspice error, since a failed line leaves an old or empty value
    for line in text.splitlines():
        if "Error" in line or "error:" in line:
            raise ParameterError(f"ngspice reported: {line.strip()[-160:]}")


def parse_log(text):
    """Read the "parameter" lines of a parameter deck's log into
    {condition: {"codes": {code: {section: {key: value}}}, key: value}}."""
    check_log(text)
    conditions = {}
    current = None
    done = False
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("parameter"):
            continue
        words = line.split()
        where = f"log line {number}"
        if words == ["parameter", "done"]:
            done = True
            continue
        if len(words) == 3 and words[1] == "condition":
            current = conditions.setdefault(words[2], {"codes": {}})
            continue
        if current is None:
            raise ParameterError(f"{where}: a value comes before any condition")
        if len(words) >= 5 and words[1] == "code":
            code = int(finite(words[2], where))
            if words[3] == "peak_mhz":
                continue
            match = re.fullmatch(r"section([123])", words[3])
            if not match or len(words) < 6:
                raise ParameterError(f"{where}: garbled line '{line}'")
            key = words[4]
            values = [finite(word, f"{where} {key}") for word in words[5:]]
            if key == "h240":
                if len(values) != 2:
                    raise ParameterError(f"{where}: h240 needs a real and an imaginary part")
                value = complex(values[0], values[1])
            else:
                if len(values) != 1:
                    raise ParameterError(f"{where}: {key} needs one value")
                value = values[0]
            sections = current["codes"].setdefault(code, {})
            sections.setdefault(int(match.group(1)), {})[key] = value
        elif len(words) == 3:
            current[words[1]] = finite(words[2], f"{where} {words[1]}")
        else:
            raise ParameterError(f"{where}: garbled line '{line}'")
    if not done:
        raise ParameterError("the deck did not finish (no 'parameter done' line)")
    return conditions


def count_units(netlist_text, prefix):
    """Count the DAC units under the instances whose names start with prefix.
    Each bank group is a subcircuit of repeated units, so every instance is
    followed down to its pomelo_bias_dac1 leaves."""
    children = {}
    current = None
    instances = []
    for line in netlist_text.lower().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt" and len(words) > 1:
            current = words[1]
            children[current] = []
        elif words[0] == ".ends":
            current = None
        elif words[0].startswith("x"):
            cell = [word for word in words if "=" not in word][-1]
            if current is not None:
                children[current].append(cell)
            instances.append((words[0], cell))

    def leaves(cell, depth=0):
        if cell == UNIT_CELL:
            return 1
        if cell not in children:
            raise ParameterError(f"DAC group '{cell}' is not defined in the netlist")
        if depth > 16:
            raise ParameterError(f"DAC group '{cell}' nests too deep")
        return sum(leaves(child, depth + 1) for child in children[cell])

    name = re.compile(re.escape(prefix.lower()) + r"[a-z0-9_]*$")
    return sum(leaves(cell) for instance, cell in instances if name.match(instance))


def phasor(time, signal, frequency):
    """Complex amplitude X of signal = Re[X exp(j w t)], by correlation over
    the whole periods of frequency at the start of a uniform record."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size < 16 or time.size != signal.size:
        raise ParameterError("tone record is too short or its columns differ")
    step = np.diff(time)
    if not np.all(np.isfinite(signal)) or np.any(step <= 0):
        raise ParameterError("tone record is not a finite signal on a rising time grid")
    if np.max(np.abs(step - step.mean())) > 1e-3*step.mean():
        raise ParameterError("tone record is not on a uniform grid")
    periods = math.floor((time[-1] - time[0] + step.mean())*frequency + 1e-6)
    if periods < 1:
        raise ParameterError("tone record is shorter than one period")
    count = int(round(periods/(frequency*step.mean())))
    window = slice(0, min(count, time.size))
    rotation = np.exp(-2j*np.pi*frequency*time[window])
    return 2*np.mean(signal[window]*rotation)


def cubic_coefficient(input_first, input_third, output_third, gain_third):
    """Complex cubic a + j b of a section that filters
    u + a u^3 + b/(3 w) d(u^3)/dt, from the phasors of its input at the tone w
    and its third harmonic, its output at the harmonic and its own gain there:
    Y3 = H(3w) (U3 + (a + j b) C3), with C3 the harmonic's phasor in u^3."""
    if abs(input_first) == 0 or abs(gain_third) == 0:
        raise ParameterError("a zero phasor leaves the cubic undefined")

    # take the harmonic of u^3 with the input's own harmonic in it
    # Behind section 1 the input already carries a harmonic near 1 % of the
    # tone, whose cross term 3/2 |U1|^2 U3 would otherwise bias the cubic by
    # about 6 U3/U1.
    cube_third = (input_first**3/4 + 1.5*abs(input_first)**2*input_third
                  + 0.75*abs(input_third)**2*input_third)
    return (output_third/gain_third - input_third)/cube_third


def read_tone(path):
    try:
        with open(path) as handle:
            header = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as problem:
        raise ParameterError(f"tone record {path}: {problem}") from None
    wanted = ["time", "tone_input", "tone_mid1", "tone_mid2", "tone_output"]
    if header != wanted or data.shape[1] != len(wanted):
        raise ParameterError(f"tone record {path}: columns {header}, expected {wanted}")
    return {name: data[:, index] for index, name in enumerate(wanted)}


def section_cubics(tone, gains_third):
    """Each section's cubic from the tone record and its gain at 3 f."""
    nodes = ["tone_input", "tone_mid1", "tone_mid2", "tone_output"]
    cubics = {}
    for section in SECTIONS:
        source = tone[nodes[section - 1]]
        sink = tone[nodes[section]]
        cubics[section] = cubic_coefficient(
            phasor(tone["time"], source, TONE_HZ),
            phasor(tone["time"], source, 3*TONE_HZ),
            phasor(tone["time"], sink, 3*TONE_HZ),
            gains_third[section])
    return cubics


def settled_zeros(zeros_mhz, f0_mhz):
    """A section's zeros over the fit grid, or none at all where the fit
    cannot place them: a sign that changes between points, or a zero beyond
    ZERO_REACH times f0, which moves the response by less than 0.1 % and
    1.2 degrees up to 2 f0."""
    signs = {math.copysign(1, zero) for zero in zeros_mhz if zero != 0}
    if len(signs) != 1 or any(zero == 0 for zero in zeros_mhz):
        return [0.0]*len(zeros_mhz)
    if any(abs(zero) > ZERO_REACH*f0 for zero, f0 in zip(zeros_mhz, f0_mhz)):
        return [0.0]*len(zeros_mhz)
    return list(zeros_mhz)


def fixture_reference(reference_text):
    """The bench reference's current and the temperature it is given at,
    read from the bench reference's PTAT source, the one place its law is
    typed."""
    pattern = re.compile(r"^breference\s+\S+\s+\S+\s+i\s*=\s*([0-9.]+)u\s*\*\s*"
                         r"\(\s*temper\s*\+\s*273\.15\s*\)\s*/\s*([0-9.]+)\s*$", re.M)
    found = pattern.findall(reference_text)
    if len(found) != 1:
        raise ParameterError("the bench reference holds no single PTAT source breference of the form "
                             "i = Nu*(temper + 273.15)/K")
    current, kelvin = found[0]
    return float(current)*1e-6, float(kelvin) - KELVIN


def format_number(value):
    return f"{value:.6g}"


def check_grid(conditions):
    """Check that every fit condition is there and that they form a cross
    of three rising temperatures and three rising supplies."""
    for name in CONDITIONS:
        if name not in conditions:
            raise ParameterError(f"the log holds no {name} condition, a point of the fit grid")
        for key in ("temperature_c", "vdd_v"):
            if key not in conditions[name]:
                raise ParameterError(f"the {name} condition gives no {key}")
    middle, cold, hot, low, high = (conditions[name] for name in CONDITIONS)
    same_supply = cold["vdd_v"] == middle["vdd_v"] == hot["vdd_v"]
    same_temperature = low["temperature_c"] == middle["temperature_c"] == high["temperature_c"]
    if not (same_supply and cold["temperature_c"] < middle["temperature_c"] < hot["temperature_c"]):
        raise ParameterError("cold, middle and hot are not three rising temperatures at one supply")
    if not (same_temperature and low["vdd_v"] < middle["vdd_v"] < high["vdd_v"]):
        raise ParameterError("low, middle and high are not three rising supplies at one temperature")
    temperatures = [cold["temperature_c"], middle["temperature_c"], hot["temperature_c"]]
    supplies = [low["vdd_v"], middle["vdd_v"], high["vdd_v"]]
    return temperatures, supplies


def check_fit_errors(grid):
    """Print every section fit's error and refuse any fit over the limit."""
    worst = []
    print("model_params: largest fit error in %, sections 1, 2 and 3 at codes " +
          ", ".join(str(code) for code in CODES), file=sys.stderr)
    for name in CONDITIONS:
        groups = []
        for section in SECTIONS:
            errors = [grid[name][code][section]["fit_error"] for code in CODES]
            groups.append(" ".join(f"{100*error:.2f}" for error in errors))
            worst += [(error, name, section, code) for error, code in zip(errors, CODES)]
        print(f"model_params:   {name:6s} " + " | ".join(groups), file=sys.stderr)
    error, name, section, code = max(worst)
    if error > FIT_ERROR_LIMIT:
        raise ParameterError(f"the fit of section {section} at code {code}, {name} condition, is off by "
                             f"{100*error:.2f} %, over the {100*FIT_ERROR_LIMIT:.0f} % allowed")


def parameter_text(corner, temperatures, supplies, reference, grid, units, cubics, common):
    reference_a, reference_c = reference
    lines = [
        "# Pomelo model parameters, written by benches/model/model_params.py",
        f"corner {corner}",
        "temperatures_c " + " ".join(format_number(value) for value in temperatures),
        "supplies_v " + " ".join(format_number(value) for value in supplies),
        f"iref_a {reference_a*(temperatures[1] + KELVIN)/(reference_c + KELVIN):.6e}",
        "codes " + " ".join(str(code) for code in CODES),
        f"cubic_fit_mhz {format_number(TONE_HZ/1e6)}",
    ]
    for section in SECTIONS:
        lines.append(f"section{section}_k0 {units[section]}")
        values = {}
        for key in FITTED:
            for name in CONDITIONS:
                values[key, name] = [grid[name][code][section][key] for code in CODES]

        # settle the zeros over the whole grid
        zeros = sum((values["zero_mhz", name] for name in CONDITIONS), [])
        f0s = sum((values["f0_mhz", name] for name in CONDITIONS), [])
        settled = settled_zeros(zeros, f0s)
        for index, name in enumerate(CONDITIONS):
            values["zero_mhz", name] = settled[len(CODES)*index:len(CODES)*(index + 1)]

        for key in FITTED:
            for name, suffix in CONDITIONS.items():
                lines.append(f"section{section}_{key}{suffix} " +
                             " ".join(format_number(value) for value in values[key, name]))
        cubic = cubics[section]
        lines.append(f"section{section}_cubic {format_number(cubic.real)} {format_number(cubic.imag)}")
    for key in ("output_common_mode_v", "powerdown_output_v", "wake_ns"):
        lines.append(f"{key} {format_number(common[key])}")
    return "\n".join(lines) + "\n"


def condition_fits(condition, name):
    fits = condition.get("codes", {})
    for code in CODES:
        for section in SECTIONS:
            values = fits.get(code, {}).get(section, {})
            for key in FITTED + ("fit_error",):
                if key not in values:
                    raise ParameterError(f"{name}: no {key} of section {section} at code {code}")
            if values["f0_mhz"] <= 0 or values["q"] <= 0:
                raise ParameterError(f"{name}: section {section} at code {code} has no positive f0 and Q")
    return fits


def read_logs(paths):
    """Merge the conditions of several parameter decks' logs, each of which
    must have finished, refusing a condition run twice."""
    conditions = {}
    for path in paths:
        with open(path) as handle:
            for name, condition in parse_log(handle.read()).items():
                if name in conditions:
                    raise ParameterError(f"{path}: the {name} condition was run twice")
                conditions[name] = condition
    return conditions


def main(arguments=None):
    parser = argparse.ArgumentParser(description="write the model's parameter file from the parameter decks' logs")
    parser.add_argument("--log", required=True, action="append")
    parser.add_argument("--tone", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--reference", required=True)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--temperature", required=True)
    parser.add_argument("--vdd", required=True)
    parser.add_argument("--out", required=True)
    options = parser.parse_args(arguments)

    try:
        # read the decks' figures, the netlist's DAC units and the reference
        conditions = read_logs(options.log)
        with open(options.netlist) as handle:
            netlist = handle.read()
        with open(options.reference) as handle:
            reference = fixture_reference(handle.read())
        units = {section: count_units(netlist, prefix) for section, prefix in UNIT_PREFIXES.items()}
        for section, count in units.items():
            if count == 0:
                raise ParameterError(f"no {UNIT_PREFIXES[section]}* unit in {options.netlist}")

        # check the fit grid and every fit's error
        temperatures, supplies = check_grid(conditions)
        grid = {name: condition_fits(conditions[name], name) for name in CONDITIONS}
        check_fit_errors(grid)

        # check the tone run against the corner
        if "run" not in conditions:
            raise ParameterError("the log holds no run condition")
        run = conditions["run"]
        tone_fits = run.get("codes", {}).get(TONE_CODE, {})
        if any("h240" not in tone_fits.get(section, {}) for section in SECTIONS):
            raise ParameterError(f"the run condition gives no gain at 240 MHz at code {TONE_CODE}")
        vdd_v = finite(options.vdd, "vdd")
        finite(options.temperature, "temperature")
        if abs(run.get("vdd_v", float("nan")) - vdd_v) > 1e-6:
            raise ParameterError(f"the tone ran at {run.get('vdd_v')} V, the corner is at {vdd_v} V")
        for key in ("output_common_mode_v", "powerdown_output_v", "wake_ns"):
            if key not in run:
                raise ParameterError(f"the log holds no {key}")
        if run.get("tone_code") != TONE_CODE:
            raise ParameterError(f"the tone ran at code {run.get('tone_code')}, not {TONE_CODE}")

        # take each section's cubic at the run condition
        tone = read_tone(options.tone)
        gains_third = {section: tone_fits[section]["h240"] for section in SECTIONS}
        cubics = section_cubics(tone, gains_third)

        # The cubic, common mode and wake are taken at the corner's own
        # temperature and supply, and hold at every other.
        text = parameter_text(options.corner, temperatures, supplies, reference, grid, units, cubics, run)
        text = text.replace(
            "\ncorner", "\n# cubic, common mode and wake are taken at the corner's temperature and supply\ncorner", 1)
    except (ParameterError, OSError) as problem:
        print(f"model_params: {problem}", file=sys.stderr)
        return 1

    with open(options.out, "w") as handle:
        handle.write(text)
    print(f"model_params: wrote {options.out}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
