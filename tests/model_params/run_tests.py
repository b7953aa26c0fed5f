# Model parameter measurement tests

import cmath
import math
import os
import sys
import tempfile

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "benches", "model"))
import model_figures  # noqa: E402
import model_params  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
results = []


def case(path):
    return os.path.join(CASES, path)


def check(name, condition, detail=""):
    verdict = "pass" if condition else "fail"
    results.append(condition)
    print(f"{verdict}: {name}" + (f" ({detail})" if detail else ""), flush=True)


def refused(name, action, error):
    try:
        action()
    except error as problem:
        check(name, True, f"refused: {problem}")
        return
    check(name, False, "accepted a broken input")


def biquad(frequency, f0_hz, q, gain):
    ratio = 1j*frequency/f0_hz
    return gain/(1 + ratio/q + ratio*ratio)


def section_record(cubic, gain, tone_hz=80e6, step=20e-12, periods=4):
    """A section u -> H(u + a u^3 + b/(3 w) d(u^3)/dt), cubic = a + j b at
    the tone w, driven by a tone with a small third harmonic of its own,
    filtered exactly by FFT over whole periods."""
    count = int(round(periods/(tone_hz*step)))
    time = 50e-9 + step*np.arange(count)
    source = 0.1*np.cos(2*np.pi*tone_hz*time + 0.7) + 0.002*np.cos(2*np.pi*3*tone_hz*time - 1.1)
    frequency = np.fft.rfftfreq(count, step)
    cube = np.fft.rfft(source**3)
    quadrature = 1j*frequency/(3*tone_hz)*complex(cubic).imag
    spectrum = np.fft.rfft(source) + (complex(cubic).real + quadrature)*cube
    response = gain(frequency)
    # rotate to the record's own start, since the FFT counts time from zero
    sink = np.fft.irfft(spectrum*response, count)
    return time, source, sink


def test_phasor():
    step = 20e-12
    time = 50e-9 + step*np.arange(2500)
    signal = 0.3*np.cos(2*np.pi*80e6*time + 0.4) + 0.01*np.sin(2*np.pi*240e6*time)
    first = model_params.phasor(time, signal, 80e6)
    third = model_params.phasor(time, signal, 240e6)
    check("phasor of a known tone", abs(first - 0.3*cmath.exp(0.4j)) < 1e-6, f"{first:.6f}")
    check("phasor of a known harmonic, sine as -j", abs(third - (-0.01j)) < 1e-6, f"{third:.6f}")
    refused("phasor of a record shorter than one period",
            lambda: model_params.phasor(time[:100], signal[:100], 80e6), model_params.ParameterError)
    broken = signal.copy()
    broken[7] = float("nan")
    refused("phasor of a record holding NaN",
            lambda: model_params.phasor(time, broken, 80e6), model_params.ParameterError)


def test_cubic():
    def gain(frequency):
        return biquad(frequency, 256.5e6, 6.51, 0.98)
    for cubic in (0.35, -0.35, 2.0, 0.35 + 0.8j, 0.8 - 0.35j, -0.5j):
        time, source, sink = section_record(cubic, gain)
        found = model_params.cubic_coefficient(
            model_params.phasor(time, source, 80e6),
            model_params.phasor(time, source, 240e6),
            model_params.phasor(time, sink, 240e6),
            gain(240e6))
        check(f"cubic {cubic:.2f} of a synthetic section at Q 6.51",
              abs(found/cubic - 1) < 0.005, f"found {found:.4f}")
    refused("cubic with no input tone",
            lambda: model_params.cubic_coefficient(0j, 0.1j, 0.1j, 1 + 0j), model_params.ParameterError)


def test_log():
    conditions = model_params.read_logs([case("params_log_known.txt")])
    check("log: five fit conditions and the run", sorted(conditions) == sorted(list(model_params.CONDITIONS) + ["run"]))
    temperatures, supplies = model_params.check_grid(conditions)
    check("log: grid read", temperatures == [-40, 27, 85] and supplies == [1.71, 1.8, 1.89],
          f"{temperatures} C, {supplies} V")
    check("log: section 2 f0 at code 28, cold", conditions["cold"]["codes"][28][2]["f0_mhz"] == 216.0)
    check("log: section 3 gain at 240 MHz, run", conditions["run"]["codes"][16][3]["h240"] == complex(-0.3, 0.6))
    for name in ("garbled", "missing", "unfinished", "error", "no_hot"):
        def parse_and_check(path=case(f"params_log_{name}.txt")):
            conditions = model_params.read_logs([path])
            model_params.check_grid(conditions)
            for condition in model_params.CONDITIONS:
                model_params.condition_fits(conditions[condition], condition)
        refused(f"log {name}", parse_and_check, model_params.ParameterError)
    refused("log: a condition run twice",
            lambda: model_params.read_logs([case("params_log_known.txt"), case("params_log_known.txt")]),
            model_params.ParameterError)

    # refuse a fit over 2 %, and pass one at 1 %
    conditions = model_params.read_logs([case("params_log_fit_error.txt")])
    grid = {name: model_params.condition_fits(conditions[name], name) for name in model_params.CONDITIONS}
    refused("log: a fit off by 2.5 %", lambda: model_params.check_fit_errors(grid), model_params.ParameterError)
    conditions = model_params.read_logs([case("params_log_known.txt")])
    grid = {name: model_params.condition_fits(conditions[name], name) for name in model_params.CONDITIONS}
    try:
        model_params.check_fit_errors(grid)
        check("log: fits off by 1 % pass", True)
    except model_params.ParameterError as problem:
        check("log: fits off by 1 % pass", False, str(problem))


def test_reference():
    with open(os.path.join(ROOT, "benches", "include", "reference.inc")) as handle:
        current, temperature = model_params.fixture_reference(handle.read())
    check("reference: the bench reference's PTAT source read", abs(current - 50e-6) < 1e-12 and abs(temperature - 27) < 1e-9,
          f"{current} A at {temperature} C")
    fixed = "breference reference_supply iref i = 50u\n"
    refused("reference: a source that is not PTAT", lambda: model_params.fixture_reference(fixed),
            model_params.ParameterError)


def test_units():
    with open(case("params_netlist_units.spice")) as handle:
        netlist = handle.read()
    section1 = model_params.count_units(netlist, model_params.UNIT_PREFIXES[1])
    section2 = model_params.count_units(netlist, model_params.UNIT_PREFIXES[2])
    section3 = model_params.count_units(netlist, model_params.UNIT_PREFIXES[3])
    check("units on the lines of sections 1 and 2", section1 == 22 and section2 == 22, f"{section1}, {section2}")
    check("units on section 3's lines", section3 == 18, f"{section3}")
    undefined = netlist.replace(".subckt pomelo_bias_dac2 ", ".subckt pomelo_bias_pair ")
    refused("units under an undefined group", lambda: model_params.count_units(undefined, model_params.UNIT_PREFIXES[1]),
            model_params.ParameterError)


def write_tone(path, columns):
    # Section 2 of the known log has a gain of -0.2 + 0.4j at 240 MHz.
    time, source, sink = section_record(0.35 + 0.8j, lambda f: np.full(f.shape, -0.2 + 0.4j))
    data = np.column_stack([time, source, source, sink, sink])
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        np.savetxt(handle, data)


def test_writer():
    with tempfile.TemporaryDirectory() as folder:
        tone = os.path.join(folder, "tone.txt")
        out = os.path.join(folder, "model_params.txt")
        write_tone(tone, ["time", "tone_input", "tone_mid1", "tone_mid2", "tone_output"])
        common = ["--tone", tone, "--netlist", case("params_netlist_units.spice"),
                  "--reference", os.path.join(ROOT, "benches", "include", "reference.inc"), "--corner", "ss",
                  "--temperature", "-40", "--out", out, "--vdd", "1.71"]
        status = model_params.main(["--log", case("params_log_known.txt")] + common)
        check("writer: known log written", status == 0)
        values = {}
        with open(out) as handle:
            for line in handle:
                if not line.startswith("#"):
                    words = line.split()
                    values[words[0]] = words[1:]
        check("writer: reference current at the middle temperature",
              abs(float(values["iref_a"][0])/50e-6 - 1) < 1e-5, values["iref_a"][0])
        check("writer: grid", values["temperatures_c"] == ["-40", "27", "85"]
              and values["supplies_v"] == ["1.71", "1.8", "1.89"])
        check("writer: k0 counted", values["section1_k0"] == ["22"] and values["section3_k0"] == ["18"])
        check("writer: f0 in code order at the middle", values["section2_f0_mhz"] == ["160", "200", "240"],
              " ".join(values["section2_f0_mhz"]))
        check("writer: f0 in code order, cold", values["section2_f0_mhz_cold"] == ["144", "180", "216"],
              " ".join(values["section2_f0_mhz_cold"]))
        check("writer: every field at every condition",
              all(f"section{section}_{key}{suffix}" in values for section in model_params.SECTIONS
                  for key in model_params.FITTED for suffix in model_params.CONDITIONS.values()))
        cubic = [float(value) for value in values["section2_cubic"]]
        check("writer: cubic and its quadrature part from the tone",
              len(cubic) == 2 and abs(cubic[0] - 0.35) < 0.01 and abs(cubic[1] - 0.8) < 0.01,
              " ".join(values["section2_cubic"]))
        check("writer: cubic fitted at 80 MHz", values["cubic_fit_mhz"] == ["80"], " ".join(values["cubic_fit_mhz"]))
        check("writer: wake and common mode", values["wake_ns"] == ["104.5"] and values["output_common_mode_v"] == ["0.61"])

        # refuse a broken input
        status = model_params.main(["--log", case("params_log_missing.txt")] + common)
        check("writer: missing fit refused", status != 0)
        status = model_params.main(["--log", case("params_log_no_hot.txt")] + common)
        check("writer: missing grid point refused", status != 0)
        status = model_params.main(["--log", case("params_log_fit_error.txt")] + common)
        check("writer: fit over 2 % refused", status != 0)
        status = model_params.main(["--log", case("params_log_known.txt")] + common[:-1] + ["1.89"])
        check("writer: supply other than the tone deck's refused", status != 0)
        write_tone(tone, ["time", "tone_input", "tone_output"])
        status = model_params.main(["--log", case("params_log_known.txt")] + common)
        check("writer: garbled tone record refused", status != 0)


def test_zeros():
    f0 = [190.0, 255.0, 305.0]
    kept = model_params.settled_zeros([10952.4, 7541.3, 6618.3], f0)
    check("zeros: left-half-plane zeros kept", kept == [10952.4, 7541.3, 6618.3])
    kept = model_params.settled_zeros([-900.0, -1000.0, -1100.0], f0)
    check("zeros: right-half-plane zeros kept", kept == [-900.0, -1000.0, -1100.0])
    check("zeros: a sign change gives none",
          model_params.settled_zeros([-888341.0, 110865.0, 84222.0], [81.0, 107.5, 130.2]) == [0.0]*3)
    check("zeros: one beyond 100 f0 gives none",
          model_params.settled_zeros([7000.0, 30000.0, 8000.0], f0) == [0.0]*3)
    check("zeros: one missing gives none", model_params.settled_zeros([0.0, 7541.3, 6618.3], f0) == [0.0]*3)


def figures_of(model, confirm):
    with open(case(model)) as handle:
        parsed = model_figures.parse_model(handle.read())
    with open(case(confirm)) as handle:
        transistors = model_figures.parse_confirmation([handle.read()])
    return dict(line.split(" = ") for line in model_figures.figures(parsed, transistors))


def test_figures():
    below = figures_of("params_model_known.txt", "params_confirm_known.txt")
    check("figures: worst point, model below transistors", abs(float(below["bw_err_pct"]) - 8.1/270.5*100) < 1e-3,
          below["bw_err_pct"])
    check("figures: bandwidths of the worst point",
          below["model_bw_mhz"] == "262.400" and below["transistor_bw_mhz"] == "270.500")
    check("figures: each point's error", abs(float(below["bw_err_code9_pct"]) - 1/231*100) < 1e-3,
          below["bw_err_code9_pct"])
    above = figures_of("params_model_railed.txt", "params_confirm_railed.txt")
    check("figures: model above transistors", abs(float(above["bw_err_pct"]) - 10/240*100) < 1e-3,
          above["bw_err_pct"])
    check("figures: five names and one a point", sorted(below) == sorted(
        ["model_code", "transistor_bw_mhz", "model_bw_mhz", "bw_err_pct", "hd3_250_dbc",
         "bw_err_cold_low_pct", "bw_err_code9_pct"]))
    for model in ("missing", "repeated", "garbled"):
        refused(f"figures: model output {model}",
                lambda model=model: figures_of(f"params_model_{model}.txt", "params_confirm_known.txt"),
                model_figures.FigureError)
    for confirm in ("other_code", "error", "missing_point", "other_condition"):
        refused(f"figures: confirmation {confirm}",
                lambda confirm=confirm: figures_of("params_model_known.txt", f"params_confirm_{confirm}.txt"),
                model_figures.FigureError)


for test in (test_phasor, test_cubic, test_log, test_reference, test_units, test_zeros, test_writer,
             test_figures):
    print(f"test {test.__name__[5:]}", flush=True)
    test()
failed = results.count(False)
print(f"model parameter tests: {len(results) - failed} passed, {failed} failed")
sys.exit(1 if failed else 0)
