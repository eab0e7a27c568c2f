#!/usr/bin/env python3
# Bohlin model bench

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy import optimize

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model"

# lines of an ngspice log that void its results
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|"
                   r"unable to open|undefined parameter|too (few|many) parameters|singular matrix", re.I | re.M)

# frequency band of the phase fit around the filter's f3db
FIT_BAND = (0.5, 1.5)

# equal poles in Vz' = Vz / (1 + s/wg)^POLES, one for each mirror in the path
POLES = 2

# sweep half-width for the cubic terms, the swing of z2 at 20 uA peak
CUBIC_SWING = 0.2

# bound of Vz in the cubic terms, as a share of the cubic's fold
FOLD_SHARE = 0.6

# THD record: input peak per side, frequency, settling and periods
THD_AMPLITUDE = 10e-6
THD_FREQUENCY = 100e3
THD_SETTLE = 20e-6
THD_PERIODS = 4
THD_HARMONICS = range(2, 10)


class BenchError(Exception):
    pass


def deck_body(name, substitutions=None):
    """A deck of model/ without its title line, with $ROOT and {key} fields filled in."""
    text = (MODEL / name).read_text()
    title, _, body = text.partition("\n")
    if not title.startswith("*"):
        raise BenchError(f"{name}: the first line is not a title")
    body = body.replace("$ROOT", str(ROOT))
    for key, value in (substitutions or {}).items():
        body = body.replace("{" + key + "}", value)
    return title, body


def run_deck(folder, name, includes, substitutions=None, output=None):
    """Run one deck of model/ in the run folder after the given includes, as output if given; returns the log text."""
    title, body = deck_body(name, substitutions)
    deck = folder / (output or name)
    lines = [title] + [f'.include "{path}"' for path in includes] + [body]
    deck.write_text("\n".join(lines))
    log = deck.with_suffix(".log")
    print(f"model: running {deck.name}", flush=True)
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text()
    found = ERROR.findall(text)
    if done.returncode != 0 or found:
        lines = [line for line in text.splitlines() if ERROR.search(line)][:3]
        raise BenchError(f"{deck.name} failed (exit {done.returncode}): {'; '.join(lines)}; see {log}")
    return text


def echoed(text, name):
    """A figure that a deck echoed as 'name = value'."""
    match = re.search(rf"^{name}\s*=\s*(\S+)", text, re.M)
    if not match:
        raise BenchError(f"the log has no figure {name}")
    return float(match[1])


def read_table(path):
    """Columns of a wrdata file by name; a name written twice in a row is one complex vector."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} was not written")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise BenchError(f"{path} holds fewer than two rows")
    names = lines[0].split()
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise BenchError(f"{path}: unparsed row ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: rows do not match the header or hold non-numbers")
    columns = {names[0]: data[:, 0]}
    index = 1
    while index < len(names):
        if index + 1 < len(names) and names[index + 1] == names[index]:
            columns[names[index]] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[names[index]] = data[:, index]
            index += 1
    return columns


def f3db(frequency, response):
    """Frequency where |response| last falls through its value at the first point over sqrt(2)."""
    magnitude = np.abs(response)
    level = magnitude[0] / np.sqrt(2)
    above = magnitude >= level
    falls = np.flatnonzero(above[:-1] & ~above[1:])
    if len(falls) == 0:
        raise BenchError("the response never falls 3 dB")
    index = falls[-1]
    span = np.log10(frequency[index:index + 2])
    return 10 ** np.interp(level, magnitude[index:index + 2][::-1], span[::-1])


def fit_pole(frequency, responses, f_low, f_high, poles):
    """The frequency of equal poles that fits the phase lag of every response, each against its own low-frequency phase."""
    band = (frequency >= f_low) & (frequency <= f_high)
    if band.sum() < 3:
        raise BenchError(f"fewer than three points from {f_low:.3g} to {f_high:.3g} Hz")
    lags = [-np.unwrap(np.angle(response / response[0]))[band] for response in responses]

    def residual(log_fg):
        return np.concatenate([poles * np.arctan(frequency[band] / 10 ** log_fg[0]) - lag for lag in lags])

    start = np.log10(frequency[band].mean() / np.tan(max(np.mean([lag.mean() for lag in lags]) / poles, 1e-3)))
    solution = optimize.least_squares(residual, [start])
    if not solution.success:
        raise BenchError(f"the pole fit did not converge: {solution.message}")
    fg = 10 ** solution.x[0]
    phase_rms = np.degrees(np.sqrt(np.mean(solution.fun ** 2)))
    return fg, phase_rms


def magnitude_error(frequency, response, fg, at):
    """Error of the modelled magnitude against the response at a frequency, in percent."""
    measured = np.interp(np.log10(at), np.log10(frequency), np.abs(response / response[0]))
    modelled = (1 + (at / fg) ** 2) ** (-POLES / 2)
    return 100 * (modelled - measured) / measured


def fit_cubic(sweep, current):
    """Linear and cubic coefficients of a current over +-CUBIC_SWING about the middle of a sweep."""
    middle = 0.5 * (sweep[0] + sweep[-1])
    offset = sweep - middle
    window = np.abs(offset) <= CUBIC_SWING + 1e-9
    if window.sum() < 20:
        raise BenchError("the sweep holds too few points for the cubic fit")
    coefficients = np.polynomial.polynomial.polyfit(offset[window], current[window], 5)
    return coefficients[1], coefficients[3]


def characterise_differencers(folder, includes, f3db_transistors):
    """Input resistances, current gains, their pole, and the z resistance and capacitance of both differencers."""
    log = run_deck(folder, "differencer.sp", includes)
    p = read_table(folder / "differencer_p.txt")
    n = read_table(folder / "differencer_n.txt")
    z = read_table(folder / "differencer_z.txt")
    first = {1: {}, 2: {}}
    first[1]["rp"] = np.real(p["v(p1)"][0] / p["i(vpin1)"][0])
    first[1]["alphap"] = np.real(p["i(vz1)"][0] / p["i(vpin1)"][0])
    first[1]["rn"] = np.real(n["v(n1)"][0] / n["i(vnin1)"][0])
    first[1]["alphan"] = -np.real(n["i(vz1)"][0] / n["i(vnin1)"][0])
    first[1]["rz"] = -1 / np.real(z["i(vz1)"][0])
    at_1mhz = np.argmin(np.abs(z["frequency"] - 1e6))
    for cdta in (1, 2):
        first[cdta]["cz_differencer"] = -np.imag(z[f"i(vz{cdta})"][at_1mhz]) / (2 * np.pi * z["frequency"][at_1mhz])
    first[2]["rp"] = np.real(p["v(p2)"][0] / p["i(vpin2)"][0])
    first[2]["alphap"] = np.real(p["i(vz2)"][0] / p["i(vpin2)"][0])
    first[2]["rz"] = -1 / np.real(z["i(vz2)"][0])
    for cdta in (1, 2):
        for name, value in first[cdta].items():
            if not value > 0:
                raise BenchError(f"CDTA{cdta} {name} is {value:.4g}, not positive")

    # fit the current gains' pole to their lag around f3db
    band = (FIT_BAND[0] * f3db_transistors, FIT_BAND[1] * f3db_transistors)
    paths = {1: [p["i(vz1)"] / p["i(vpin1)"], n["i(vz1)"] / n["i(vnin1)"]], 2: [p["i(vz2)"] / p["i(vpin2)"]]}
    for cdta, responses in paths.items():
        first[cdta]["fa"], first[cdta]["alpha_phase_rms"] = fit_pole(p["frequency"], responses, *band, poles=1)
    levels = {"p2": echoed(log, "level_p2")}
    return first, levels


def characterise_cores(folder, includes, xp1_level, f3db_transistors):
    """gm, cubic terms, output resistance, pole and z capacitance of both CDTAs' quad and mirrors."""
    run_deck(folder, "core.sp", includes, {"xp1_level": f"{xp1_level:.6g}"})
    z = read_table(folder / "core_z.txt")
    xp = read_table(folder / "core_xp.txt")
    xn = read_table(folder / "core_xn.txt")
    frequency = z["frequency"]
    found = {}
    for cdta in (1, 2):
        sweep = read_table(folder / f"core_sweep{cdta}.txt")
        sweep_v = sweep[next(iter(sweep))]
        gm_p, cubic_p = fit_cubic(sweep_v, sweep[f"i(vxp{cdta})"])
        gm_n, cubic_n = fit_cubic(sweep_v, sweep[f"i(vxn{cdta})"])
        if not (gm_p > 0 and gm_n < 0):
            raise BenchError(f"CDTA{cdta}: xp and xn do not move against each other (gm {gm_p:.3g}, {gm_n:.3g})")
        to_xp = z[f"i(vxp{cdta})"]
        to_xn = z[f"i(vxn{cdta})"]
        fg, phase_rms = fit_pole(frequency, [to_xp, to_xn], FIT_BAND[0] * f3db_transistors,
                                 FIT_BAND[1] * f3db_transistors, poles=POLES)
        error = max((magnitude_error(frequency, response, fg, f3db_transistors) for response in (to_xp, to_xn)), key=abs)
        at_1mhz = np.argmin(np.abs(frequency - 1e6))
        omega = 2 * np.pi * frequency[at_1mhz]
        gate_total = -np.imag(z[f"i(vzin{cdta})"][at_1mhz]) / omega
        gate_reference = np.imag(z[f"i(vrq{cdta})"][at_1mhz]) / omega
        found[cdta] = {
            "gm": 0.5 * (gm_p - gm_n),
            "gm_split": 100 * (gm_p + gm_n) / (0.5 * (gm_p - gm_n)),
            "g3p": -cubic_p,
            "g3n": cubic_n,
            "rx": 2 / (-np.real(xp[f"i(vxp{cdta})"][0]) - np.real(xn[f"i(vxn{cdta})"][0])),
            "cx": output_capacitance(xp, f"i(vxp{cdta})", xn, f"i(vxn{cdta})"),
            "fg": fg,
            "phase_rms": phase_rms,
            "mag_err": error,
            "czr": gate_reference,
            "cz_quad_ground": gate_total - gate_reference,
        }
        if not found[cdta]["rx"] > 0:
            raise BenchError(f"CDTA{cdta}: output resistance is not positive")
        # bound the cubic short of its fold and well beyond the swing
        fold = np.sqrt(found[cdta]["gm"] / (3 * max(abs(found[cdta]["g3p"]), abs(found[cdta]["g3n"]), 1e-12)))
        found[cdta]["vlim"] = min(FOLD_SHARE * fold, 1.0)
        if found[cdta]["vlim"] < 1.5 * CUBIC_SWING:
            raise BenchError(f"CDTA{cdta}: the cubic folds at {fold:.3g} V, too close to the swing")
        if not 0 < gate_reference <= gate_total:
            raise BenchError(f"CDTA{cdta}: the quad's gate capacitance to its reference is {gate_reference:.3g} F of {gate_total:.3g} F")
    return found


def output_capacitance(xp, xp_name, xn, xn_name):
    """Mean capacitance of the xp and xn pins at 1 MHz, with their outputs held."""
    values = []
    for table, name in ((xp, xp_name), (xn, xn_name)):
        at_1mhz = np.argmin(np.abs(table["frequency"] - 1e6))
        values.append(-np.imag(table[name][at_1mhz]) / (2 * np.pi * table["frequency"][at_1mhz]))
    if not all(value > 0 for value in values):
        raise BenchError(f"output capacitance {values} is not positive")
    return float(np.mean(values))


def filter_lines(netlist):
    """The filter's subcircuit body with each CDTA swapped for a model instance on the same nodes."""
    text = Path(netlist).read_text()
    body = re.search(r"^\.subckt bohlin\s+(.*?)$(.*?)^\.ends", text, re.S | re.M)
    if not body:
        raise BenchError(f"{netlist}: no bohlin subcircuit")
    ports, lines = body[1].split(), []
    cdtas = {"cdta_sense": "cdta1", "cdta_loop": "cdta2"}
    for line in body[2].splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[-1] in cdtas:
            # p n z xp xn ref lead the CDTA's pins, and vss is the last
            lines.append(" ".join(["n" + words[0][1:], *words[1:7], words[-2], cdtas.pop(words[-1])]))
        elif words[-1] in ("bias", "enable", "follower") or "sky130_fd_pr__cap_mim_m3_1" in words:
            lines.append(line)
        else:
            raise BenchError(f"{netlist}: no model for the line '{line}'")
    if cdtas:
        raise BenchError(f"{netlist}: no instance of {', '.join(cdtas)}")
    return ports, lines


def write_model(folder, parameters):
    """Model cards of both CDTAs and the filter built from them, the kit's MIM units and the transistor followers."""
    names = ["rp", "rn", "alphap", "alphan", "fa", "rz", "czg", "czr", "gm", "g3p", "g3n", "vlim", "fg", "rx", "cx"]
    cards = []
    for cdta in (1, 2):
        values = {name: parameters[cdta][name] for name in names if name in parameters[cdta]}
        text = " ".join(f"{name}={value:.6e}" for name, value in values.items())
        cards.append(f".model cdta{cdta} cdta {text}")
    (folder / "cdta_cards.spice").write_text(
        "* Bohlin CDTA model cards, written by model/characterise.py\n"
        "* CDTA2's n is open in the filter, so its rn and alphan keep their defaults\n" + "\n".join(cards) + "\n")
    ports, lines = filter_lines(ROOT / "spice" / "bohlin.spice")
    text = ["* Bohlin filter on the CDTA model, written by model/characterise.py",
            f".subckt bohlin_model {' '.join(ports)}", *lines, ".ends bohlin_model"]
    (folder / "model_filter.spice").write_text("\n".join(text) + "\n")


def spectrum_of(time, current, start, stop, points=4096):
    """Magnitude spectrum of a current resampled evenly from start to stop, bin k at k / (stop - start)."""
    uniform = np.linspace(start, stop, points, endpoint=False)
    return np.abs(np.fft.rfft(np.interp(uniform, time, current)))


def thd_db(time, current, frequency=THD_FREQUENCY, settle=THD_SETTLE, periods=THD_PERIODS):
    """THD of a current over whole periods after settling, from harmonics 2 to 9."""
    period = 1 / frequency
    start = settle
    stop = start + periods * period
    if time[-1] < stop * (1 - 1e-9):
        raise BenchError("the transient is shorter than its THD window")
    spectrum = spectrum_of(time, current, start, stop)
    fundamental = spectrum[periods]
    harmonics = np.sqrt(sum(spectrum[order * periods] ** 2 for order in THD_HARMONICS))
    if not fundamental > 0:
        raise BenchError("the output has no fundamental")
    return 20 * np.log10(harmonics / fundamental)


def fit_model(folder, includes):
    """Fit both CDTAs at the running corner, write their cards and model filter, and compare with the transistors."""
    # transistor filter first, since the pole fit is taken around its f3db
    run_deck(folder, "filter_transistors.sp", includes)
    transistors = read_table(folder / "filter_transistors.txt")
    f3db_transistors = f3db(transistors["frequency"], transistors["i(vmeas)"])

    differencers, levels = characterise_differencers(folder, includes, f3db_transistors)
    cores = characterise_cores(folder, includes, levels["p2"], f3db_transistors)
    parameters = {cdta: {**differencers[cdta], **cores[cdta]} for cdta in (1, 2)}
    for found in parameters.values():
        found["czg"] = found["cz_differencer"] + found["cz_quad_ground"]
    write_model(folder, parameters)
    return parameters, f3db_transistors


def run_environment(script):
    """The run folder and the header and netlist that signoff gives a command bench; None outside signoff."""
    try:
        return Path(os.environ["SIGNOFF_DIR"]), [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]]
    except KeyError as missing:
        print(f"{script}: {missing} is not set; run this through signoff", file=sys.stderr)
        return None


def main():
    environment = run_environment("model")
    if not environment:
        return 2
    folder, includes = environment
    try:
        parameters, f3db_transistors = fit_model(folder, includes)
        run_deck(folder, "filter_model.sp", includes)
        model = read_table(folder / "filter_model.txt")
        f3db_model = f3db(model["frequency"], model["i(vmeas)"])
        tran = read_table(folder / "filter_model_tran.txt")
        model_thd = thd_db(tran["time"], tran["i(vmeas)"])
    except BenchError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    # print every parameter, then the comparison
    for cdta in (1, 2):
        found = parameters[cdta]
        figures = {
            f"rp{cdta}_kohm": found["rp"] / 1e3,
            f"alphap{cdta}": found["alphap"],
            f"fa{cdta}_mhz": found["fa"] / 1e6,
            f"alpha_phase_rms{cdta}_deg": found["alpha_phase_rms"],
            f"rz{cdta}_mohm": found["rz"] / 1e6,
            f"czg{cdta}_pf": found["czg"] * 1e12,
            f"czr{cdta}_pf": found["czr"] * 1e12,
            f"gm{cdta}_us": found["gm"] * 1e6,
            f"gm_split{cdta}_pct": found["gm_split"],
            f"g3p{cdta}_uav3": found["g3p"] * 1e6,
            f"g3n{cdta}_uav3": found["g3n"] * 1e6,
            f"vlim{cdta}_v": found["vlim"],
            f"fg{cdta}_mhz": found["fg"] / 1e6,
            f"phase_rms{cdta}_deg": found["phase_rms"],
            f"mag_err{cdta}_pct": found["mag_err"],
            f"rx{cdta}_mohm": found["rx"] / 1e6,
            f"cx{cdta}_pf": found["cx"] * 1e12,
        }
        if cdta == 1:
            figures["rn1_kohm"] = found["rn"] / 1e3
            figures["alphan1"] = found["alphan"]
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
    print(f"f3db_transistors_mhz = {f3db_transistors / 1e6:.6g}")
    print(f"f3db_model_mhz = {f3db_model / 1e6:.6g}")
    print(f"f3db_err_pct = {100 * abs(f3db_model - f3db_transistors) / f3db_transistors:.6g}")
    print(f"f3db_err_signed_pct = {100 * (f3db_model - f3db_transistors) / f3db_transistors:.6g}")
    response = np.abs(model["i(vmeas)"])
    print(f"model_dc_gain = {response[0]:.6g}")
    print(f"model_peak_db = {20 * np.log10(response.max() / response[0]):.6g}")
    print(f"model_thd_db = {model_thd:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
