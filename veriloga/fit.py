import argparse
import csv
import math
import os
import sys
import tempfile
import tomllib

# Measured on the schematic of commit 0636558 at tt, as veriloga/README.md
# describes. The datasheet holds no figure that sets them.
INPUT_CAPACITANCE = 0.207e-12
OUTPUT_CAPACITANCE = 0.134e-12
BIAS_RESISTANCE = 34.3e3

# the benches' load on each output, reference current and step
LOAD = 1e-12
REFERENCE_CURRENT = 10e-6
STEP = 0.5
STEP_EDGE = 100e-12

# rail clamp, not fitted
CLIP_CONDUCTANCE = 10e-3
CLIP_WIDTH = 10e-3

ONE_DB = 10 ** (-1 / 20)

NEEDED = [
    ("loop_dm", "gain_db"),
    ("loop_dm", "ugf_mhz"),
    ("loop_dm", "pm_deg"),
    ("loop_cm", "ugf_mhz"),
    ("op", "idd_ua"),
    ("step", "slew_v_us"),
    ("swing", "vout_pp_v"),
]


class Refused(Exception):
    pass


def read_figures(folder):
    path = os.path.join(folder, "figures.csv")
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise Refused(f"{path}: {error.strerror}")
    if not rows or [cell.strip() for cell in rows[0]] != ["bench", "where", "figure", "value"]:
        raise Refused(f"{path}: the header is not bench,where,figure,value")

    figures = {}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != 4:
            raise Refused(f"{path}:{number}: {len(row)} columns, not 4")
        bench, where, figure, text = (cell.strip() for cell in row)
        if where != "tt" or (bench, figure) not in NEEDED:
            continue
        try:
            value = float(text)
        except ValueError:
            raise Refused(f"{path}:{number}: {bench}.{figure} at tt is no number: {text!r}")
        if not math.isfinite(value):
            raise Refused(f"{path}:{number}: {bench}.{figure} at tt is not finite: {text}")
        if figures.get((bench, figure), value) != value:
            raise Refused(f"{path}:{number}: {bench}.{figure} at tt is given twice with different values")
        figures[(bench, figure)] = value

    for key in NEEDED:
        if key not in figures:
            raise Refused(f"{path}: no {key[0]}.{key[1]} at tt")
    return figures


def read_run(folder):
    path = os.path.join(folder, "run.toml")
    try:
        with open(path, "rb") as handle:
            run = tomllib.load(handle)
    except OSError as error:
        raise Refused(f"{path}: {error.strerror}")
    except tomllib.TOMLDecodeError as error:
        raise Refused(f"{path}: {error}")
    for key in ("run", "commit"):
        if not isinstance(run.get(key), str) or not run[key].strip() or "\n" in run[key]:
            raise Refused(f"{path}: no {key}")
    return run["run"].strip(), run["commit"].strip()


def differential_loop(gain_db, ugf_hz, pm_deg, load):
    """gm, rout and fp2 of the loop gm (rout || 1/sC) / (1 + s/wp2) with C = load."""
    if gain_db <= 0 or ugf_hz <= 0 or not 0 < pm_deg < 90:
        raise Refused(f"loop_dm at tt has no loop to fit: gain {gain_db} dB, UGF {ugf_hz * 1e-6} MHz, PM {pm_deg} deg")
    dc_gain = 10 ** (gain_db / 20)
    omega = 2 * math.pi * ugf_hz
    margin = math.radians(pm_deg)

    # the dominant pole's phase at the crossing, from 90 degrees down
    dominant = math.pi / 2
    for _ in range(100):
        pole = math.pi - margin - dominant
        product = (dc_gain * math.cos(pole)) ** 2 - 1
        if product <= 0:
            raise Refused(f"loop_dm at tt: a gain of {gain_db} dB cannot cross 0 dB with {pm_deg} deg of margin")
        x = math.sqrt(product)
        previous, dominant = dominant, math.atan(x)
        if abs(dominant - previous) < 1e-15:
            break

    rout = x / (omega * load)
    gm = dc_gain / rout
    fp2 = ugf_hz / math.tan(math.pi - margin - dominant)
    return gm, rout, fp2


def common_mode_loop(ugf_hz, rout, load):
    """gcm of the loop gcm (rout || 1/sC) with C = load."""
    if ugf_hz <= 0:
        raise Refused(f"loop_cm at tt has no loop to fit: UGF {ugf_hz * 1e-6} MHz")
    return math.hypot(1 / rout, 2 * math.pi * ugf_hz * load)


def rise_time(imax, gm, load, jump):
    """t90 - t10 of the step bench for sides that drive `load` with imax tanh(gm e / 2 imax), without fp2."""
    k = gm / (2 * imax)
    start = STEP * min(1 - jump, 0.9)
    end = STEP * 0.1
    edge = STEP_EDGE * (1 - 0.1 / jump) if jump > 0.1 else 0.0

    # ln(sinh(u)) without overflow
    def log_sinh(u):
        return u + math.log1p(-math.exp(-2 * u)) - math.log(2)

    return edge + load / gm * (log_sinh(k * start) - log_sinh(k * end))


def saturation(u):
    """The model's atanh, continued as a straight line past 0.999."""
    knee = 0.999
    if abs(u) <= knee:
        return math.atanh(u)
    return math.copysign(math.atanh(knee), u) + (u - math.copysign(knee, u)) / (1 - knee * knee)


def step_rise(imax, parameters, load, jump):
    """t90 - t10 of the step bench on the model, one side integrated by RK4; inf past the bench's window."""
    gm, rout, fp2, vlim = (parameters[name] for name in ("gm", "rout", "fp2", "vlim"))
    cin = jump * load
    tau = 1 / (2 * math.pi * fp2)

    def current(v, x):
        return imax * math.tanh(gm * x / (2 * imax)) - vlim / rout * saturation(v / vlim)

    # settled side voltage, where x = STEP - 2 v
    low, high = 0.0, STEP / 2
    for _ in range(100):
        middle = (low + high) / 2
        if current(middle, STEP - 2 * middle) > 0:
            low = middle
        else:
            high = middle
    levels = [0.1 * 2 * low, 0.9 * 2 * low]

    # v is one side against vocm, x the filtered input and source(t) each path's step source
    def source(t):
        return STEP / 2 * min(t / STEP_EDGE, 1.0)

    def slope(v, x, t, rate):
        return (current(v, x) + cin * rate) / load, (2 * source(t) - 2 * v - x) / tau

    dt = 1e-12
    edge_steps = round(STEP_EDGE / dt)
    v = x = 0.0
    crossings = []
    for n in range(round(130e-9 / dt)):
        t = n * dt
        rate = STEP / 2 / STEP_EDGE if n < edge_steps else 0.0
        k1 = slope(v, x, t, rate)
        k2 = slope(v + dt / 2 * k1[0], x + dt / 2 * k1[1], t + dt / 2, rate)
        k3 = slope(v + dt / 2 * k2[0], x + dt / 2 * k2[1], t + dt / 2, rate)
        k4 = slope(v + dt * k3[0], x + dt * k3[1], t + dt, rate)
        after = v + dt / 6 * (k1[0] + 2 * k2[0] + 2 * k3[0] + k4[0])
        x += dt / 6 * (k1[1] + 2 * k2[1] + 2 * k3[1] + k4[1])
        while len(crossings) < 2 and 2 * after >= levels[len(crossings)]:
            crossings.append(t + dt * (levels[len(crossings)] / 2 - v) / (after - v))
        v = after
        if len(crossings) == 2:
            return crossings[1] - crossings[0]
    return math.inf


def current_limit(slew, parameters, load, jump):
    """imax at which step_rise gives `slew`, by bisection on log imax about the estimate without fp2."""
    if slew <= 0:
        raise Refused(f"step at tt has no slew rate to fit: {slew * 1e-6} V/us")
    target = 0.8 * STEP / slew
    if rise_time(1.0, parameters["gm"], load, jump) >= target:
        raise Refused(f"step at tt: {slew * 1e-6} V/us is faster than linear settling allows")
    low, high = 1e-12, 1.0
    for _ in range(60):
        middle = math.sqrt(low * high)
        if rise_time(middle, parameters["gm"], load, jump) > target:
            low = middle
        else:
            high = middle

    low, high = low / 2, high * 2
    if not step_rise(low, parameters, load, jump) > target > step_rise(high, parameters, load, jump):
        raise Refused(f"step at tt: the model's step gives no {slew * 1e-6} V/us within a factor of 2 of the estimate")
    for _ in range(30):
        middle = math.sqrt(low * high)
        if step_rise(middle, parameters, load, jump) > target:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def swing_limit(vout_pp):
    """vlim of a side that follows vlim tanh(rout i / vlim); its gain is 1 dB down at tanh^2 = 1 - 10^(-1/20)."""
    if vout_pp <= 0:
        raise Refused(f"swing at tt has no swing to fit: {vout_pp} Vpp")
    return vout_pp / (4 * math.sqrt(1 - ONE_DB))


def fit(figures):
    unity_load = LOAD + OUTPUT_CAPACITANCE + INPUT_CAPACITANCE
    gm, rout, fp2 = differential_loop(
        figures[("loop_dm", "gain_db")],
        figures[("loop_dm", "ugf_mhz")] * 1e6,
        figures[("loop_dm", "pm_deg")],
        unity_load,
    )
    idd = figures[("op", "idd_ua")] * 1e-6 - REFERENCE_CURRENT
    if idd < 0:
        raise Refused(f"op at tt: {figures[('op', 'idd_ua')]} uA is less than the reference current")
    parameters = {
        "gm": gm,
        "rout": rout,
        "cout": OUTPUT_CAPACITANCE,
        "cin": INPUT_CAPACITANCE,
        "fp2": fp2,
        "gcm": common_mode_loop(figures[("loop_cm", "ugf_mhz")] * 1e6, rout, LOAD + OUTPUT_CAPACITANCE),
        "imax": None,
        "vlim": swing_limit(figures[("swing", "vout_pp_v")]),
        "idd": idd,
        "rbias": BIAS_RESISTANCE,
        "gclip": CLIP_CONDUCTANCE,
        "vclip": CLIP_WIDTH,
    }
    parameters["imax"] = current_limit(
        figures[("step", "slew_v_us")] * 1e6, parameters, unity_load, INPUT_CAPACITANCE / unity_load
    )
    return parameters


MODEL = """\
// generated by veriloga/fit.py from the datasheet figures of run {run} at commit {commit}
// edit fit.py and write this file again instead of editing it
`include "constants.vams"
`include "disciplines.vams"

module ota_fd(vdd, vss, vinp, vinn, voutp, voutn, vocm, ibias);
    inout vdd, vss, vinp, vinn, voutp, voutn, vocm, ibias;
    electrical vdd, vss, vinp, vinn, voutp, voutn, vocm, ibias;
    electrical x;

    (*type="instance"*) parameter real gm = {gm} from (0:inf);
    parameter real rout = {rout} from (0:inf);
    parameter real cout = {cout} from [0:inf);
    parameter real cin = {cin} from [0:inf);
    parameter real fp2 = {fp2} from (0:inf);
    parameter real gcm = {gcm} from [0:inf);
    parameter real imax = {imax} from (0:inf);
    parameter real vlim = {vlim} from (0:inf);
    parameter real idd = {idd} from [0:inf);
    parameter real rbias = {rbias} from (0:inf);
    parameter real gclip = {gclip} from (0:inf);
    parameter real vclip = {vclip} from (0:inf);

    // smooth max(d, 0) without overflow
    analog function real knee;
        input d, w;
        real d, w;
        begin
            if (d > 0)
                knee = d + w * ln(1 + exp(-d / w));
            else
                knee = w * ln(1 + exp(d / w));
        end
    endfunction

    // atanh, so that a side driven by a current i sits at vlim tanh(rout i / vlim).
    // Past 0.999 of vlim it goes on as a straight line, which keeps Newton
    // steps beyond vlim finite.
    analog function real saturation;
        input u;
        real u;
        begin
            if (u > 0.999)
                saturation = atanh(0.999) + (u - 0.999) / (1 - 0.999 * 0.999);
            else if (u < -0.999)
                saturation = -atanh(0.999) + (u + 0.999) / (1 - 0.999 * 0.999);
            else
                saturation = atanh(u);
        end
    endfunction

    real vcm_err, iout;

    analog begin
        // non-dominant pole, on a unit conductance
        I(x, vss) <+ V(x, vss) - V(vinp, vinn);
        I(x, vss) <+ ddt(V(x, vss)) / (2 * `M_PI * fp2);

        // each side's current saturates at imax
        iout = imax * tanh(gm * V(x, vss) / (2 * imax));

        // output resistance and the CMFB both return to vocm, which draws no current
        vcm_err = (V(voutp, vss) + V(voutn, vss)) / 2 - V(vocm, vss);
        I(voutp, vss) <+ -iout + vlim / rout * saturation(V(voutp, vocm) / vlim) + gcm * vcm_err;
        I(voutn, vss) <+  iout + vlim / rout * saturation(V(voutn, vocm) / vlim) + gcm * vcm_err;
        I(voutp, vss) <+ cout * ddt(V(voutp, vss));
        I(voutn, vss) <+ cout * ddt(V(voutn, vss));

        // clipping to the rails
        I(voutp, vdd) <+ gclip * knee(V(voutp, vdd), vclip);
        I(voutn, vdd) <+ gclip * knee(V(voutn, vdd), vclip);
        I(vss, voutp) <+ gclip * knee(V(vss, voutp), vclip);
        I(vss, voutn) <+ gclip * knee(V(vss, voutn), vclip);

        I(vinp, vss) <+ cin * ddt(V(vinp, vss));
        I(vinn, vss) <+ cin * ddt(V(vinn, vss));

        I(vdd, vss) <+ idd;
        I(ibias, vss) <+ V(ibias, vss) / rbias;
    end
endmodule
"""


def model(parameters, run, commit):
    return MODEL.format(run=run, commit=commit, **{name: f"{value:.4e}" for name, value in parameters.items()})


def write(path, text):
    """`text` into `path` under a temporary name first, so that a failed write leaves no file."""
    handle, temporary = tempfile.mkstemp(dir=os.path.dirname(os.path.abspath(path)), prefix=".fit-")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except OSError:
        os.remove(temporary)
        raise


def main(argv):
    parser = argparse.ArgumentParser(prog="fit.py")
    parser.add_argument("datasheet")
    parser.add_argument("-o", dest="output", required=True)
    arguments = parser.parse_args(argv)

    try:
        figures = read_figures(arguments.datasheet)
        run, commit = read_run(arguments.datasheet)
        parameters = fit(figures)
    except Refused as error:
        print(f"fit.py: {error}", file=sys.stderr)
        return 1
    try:
        write(arguments.output, model(parameters, run, commit))
    except OSError as error:
        print(f"fit.py: {arguments.output}: {error.strerror}", file=sys.stderr)
        return 1
    for name, value in parameters.items():
        print(f"{name} = {value:.4e}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
