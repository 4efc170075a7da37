"""Model parameters: the JSON file of one corner, checked, and the per-code tables the model reads."""
import json
import math

import numpy as np

NCODES = 128
NSTEPS = 5
RATE_CODES = ("0.5e9", "0.8e9", "1.25e9")
UPPER, LOWER = 0, 1
ISTEP_POINTS = 4096
ISTEP_SPAN_S = 1.6e-6
# the integral DAC's major carries, each measured as a one-LSB step up and down
CARRIES = ((31, 32), (32, 31), (63, 64), (64, 63), (95, 96), (96, 95))


class ParamsError(Exception):
    pass


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParamsError(f"{name}: not a finite number ({value!r})")
    return float(value)


def _vector(value, name, length=None):
    if not isinstance(value, list):
        raise ParamsError(f"{name}: not a list")
    if length is not None and len(value) != length:
        raise ParamsError(f"{name}: {len(value)} values, {length} expected")
    return np.array([_number(v, f"{name}[{i}]") for i, v in enumerate(value)])


def load(path):
    try:
        with open(path) as handle:
            raw = json.load(handle)
    except OSError as err:
        raise ParamsError(f"{path}: {err.strerror}") from err
    except json.JSONDecodeError as err:
        raise ParamsError(f"{path}: not JSON ({err})") from err
    if not isinstance(raw, dict):
        raise ParamsError(f"{path}: not a JSON object")
    try:
        ring, step, sampler = raw["ring"], raw["step"], raw["sampler"]
        p = {
            "corner": str(raw["corner"]),
            "vdd": _number(raw["vdd"], "vdd"),
            "temp": _number(raw["temp"], "temp"),
            "f_code": _vector(ring["f_code_hz"], "ring.f_code_hz", NCODES),
            "alpha": _vector(ring["alpha"], "ring.alpha", NCODES),
            "kp": _vector(ring["kp"], "ring.kp", NSTEPS),
            "kp_codes": {r: _vector(v, f"ring.kp_codes.{r}", NSTEPS)
                         for r, v in ring["kp_codes"].items()},
            "ki_code": ring.get("ki_code"),
            "kp_at": ring.get("kp_at", {}),
            "ki_lsb": _number(ring["ki_lsb"], "ring.ki_lsb"),
            "k_fi": _number(ring["k_fi"], "ring.k_fi"),
            "tau_dac": _number(ring["tau_dac_s"], "ring.tau_dac_s"),
            "istep_dt": _number(ring["icode_step"]["dt_s"], "ring.icode_step.dt_s"),
            "istep_g": _vector(ring["icode_step"]["g"], "ring.icode_step.g"),
            "df_dvdd": _number(ring["df_dvdd"], "ring.df_dvdd"),
            "df_dtemp": _number(ring["df_dtemp"], "ring.df_dtemp"),
            "step_dt": _number(step["dt_s"], "step.dt_s"),
            "step_v0": _number(step["v0"], "step.v0"),
            "step_v": _vector(step["v"], "step.v"),
            "offset_v": _vector(sampler["offset_v"], "sampler.offset_v", 6),
            "noise_v": _number(sampler["noise_v_rms"], "sampler.noise_v_rms"),
            "x45_ui": _number(raw["clocks"]["x45_ui"], "clocks.x45_ui"),
            "x225_ui": _number(raw["clocks"]["x225_ui"], "clocks.x225_ui"),
            "fire_ratio": _number(raw["cfd"]["fire_ratio"], "cfd.fire_ratio"),
            "carries": _carries(ring["icode_carries"]),
        }
    except (KeyError, TypeError) as err:
        raise ParamsError(f"{path}: missing or malformed entry {err}") from err

    # sanity of the physics
    if np.any(p["f_code"] <= 0) or np.any(np.diff(p["f_code"]) <= 0):
        raise ParamsError("ring.f_code_hz: not positive and rising")
    if np.any(p["alpha"] <= 0):
        raise ParamsError("ring.alpha: not positive")
    if p["ki_lsb"] <= 0 or p["k_fi"] <= 0 or p["tau_dac"] <= 0 or p["step_dt"] <= 0:
        raise ParamsError("ring.ki_lsb, ring.k_fi, ring.tau_dac_s and step.dt_s must be positive")
    if np.any(p["kp"] <= 0) or any(np.any(v <= 0) for v in p["kp_codes"].values()):
        raise ParamsError("ring.kp: not positive")
    if not p["kp_codes"] or not all(_rate_key(k) for k in p["kp_codes"]):
        raise ParamsError("ring.kp_codes: one or more rates (such as 1.25e9) expected")
    if not isinstance(p["kp_at"], dict) or any(
            isinstance(c, bool) or not isinstance(c, int) or not 0 <= c < NCODES for c in p["kp_at"].values()):
        raise ParamsError("ring.kp_at: not a table of codes")
    if p["ki_code"] is None:
        p["ki_code"] = nearest_code(p, 1.25e9 / 2)
    elif isinstance(p["ki_code"], bool) or not isinstance(p["ki_code"], int) or not 0 <= p["ki_code"] < NCODES:
        raise ParamsError("ring.ki_code: not a code")
    if not 4 <= len(p["step_v"]) <= 4096:
        raise ParamsError("step.v: 4 to 4096 points expected")
    if p["istep_dt"] <= 0 or not 1 <= len(p["istep_g"]) <= ISTEP_POINTS:
        raise ParamsError(f"ring.icode_step: a positive dt_s and 1 to {ISTEP_POINTS} points expected")
    if p["istep_dt"] * len(p["istep_g"]) > ISTEP_SPAN_S:
        raise ParamsError(f"ring.icode_step: longer than {ISTEP_SPAN_S * 1e9:g} ns")
    if abs(p["step_v"][-1] - p["step_v0"]) < 1e-3:
        raise ParamsError("step.v: no step")
    if not 0.5 < p["fire_ratio"] < 1.5 or p["noise_v"] < 0:
        raise ParamsError("cfd.fire_ratio or sampler.noise_v_rms out of range")
    return p


def _carries(raw):
    """The six major-carry steps in the order of CARRIES, each (dt_s, g)."""
    if not isinstance(raw, list):
        raise ParamsError("ring.icode_carries: not a list")
    found = {}
    for k, entry in enumerate(raw):
        name = f"ring.icode_carries[{k}]"
        if not isinstance(entry, dict):
            raise ParamsError(f"{name}: not a table")
        pair = (entry.get("from"), entry.get("to"))
        if pair not in CARRIES or pair in found:
            raise ParamsError(f"{name}: {pair} is not one of the six carries, or comes twice")
        dt = _number(entry.get("dt_s"), f"{name}.dt_s")
        g = _vector(entry.get("g"), f"{name}.g")
        if dt <= 0 or not 1 <= len(g) <= ISTEP_POINTS or dt * len(g) > ISTEP_SPAN_S:
            raise ParamsError(f"{name}: a positive dt_s and 1 to {ISTEP_POINTS} points within "
                              f"{ISTEP_SPAN_S * 1e9:g} ns expected")
        found[pair] = (dt, g)
    if len(found) != len(CARRIES):
        raise ParamsError(f"ring.icode_carries: {len(found)} of the {len(CARRIES)} carries")
    return [found[pair] for pair in CARRIES]


def carry_deficit_lsb_s(p):
    """Missing charge of each carry's step over its own LSB, in LSB-seconds, in the order of CARRIES."""
    return [float(np.sum(1 - g) * dt) for dt, g in p["carries"]]


def _rate_key(key):
    try:
        return 1e8 <= float(key) <= 2e9
    except ValueError:
        return False


def nearest_code(p, freq):
    return int(np.argmin(np.abs(p["f_code"] - freq)))


def ring_target(rate, band):
    """Ring frequency that puts the samplers' clock at rate/2 (band 0 upper, 1 lower: the ring
    divided by two)."""
    return rate if band == LOWER else rate / 2


def expected_band(f_code, rate, mode="auto"):
    """Band a search in this mode (auto, upper, lower) ends in: auto takes the lower band only
    below the upper band's floor."""
    if mode == "auto":
        return LOWER if rate / 2 < f_code[0] else UPPER
    return LOWER if mode == "lower" else UPPER


def code_for_rate(f_code, rate, band):
    """Code of a ring table (128 frequencies, Hz) nearest the band's target for rate."""
    return int(np.argmin(np.abs(np.asarray(f_code) - ring_target(rate, band))))


def step_pct(p, code):
    """Frequency step between code and its upper neighbour, as a fraction."""
    c = min(code, NCODES - 2)
    return p["f_code"][c + 1] / p["f_code"][c] - 1


def ki_table(p):
    """Fractional frequency per icode LSB at each code (measured at ki_code, scaled by alpha)."""
    return p["ki_lsb"] * p["alpha"] / p["alpha"][p["ki_code"]]


def recentre_weights(p):
    """icode LSBs worth the step up and the step down from each code, at that code's icode gain."""
    ln_f = np.log(p["f_code"])
    ki = ki_table(p)
    up = np.empty(NCODES)
    down = np.empty(NCODES)
    up[:-1] = np.diff(ln_f) / ki[:-1]
    down[1:] = np.diff(ln_f) / ki[1:]
    up[-1], down[0] = down[-1], up[0]
    return up, down


def ramp_lags(p):
    """Words by which the integral share of a re-centring ramp follows the frequency share at each
    code of the upper band: the frequency DAC filter's lag less the integral DAC's own, rounded up
    so that the integral share never arrives first (a word is 8 ring periods)."""
    lag_s = max(0.0, p["tau_dac"] - float(np.sum(1 - p["istep_g"]) * p["istep_dt"]))
    return [min(31, int(math.ceil(lag_s * f / 8))) for f in p["f_code"]]


def kp_table(p):
    """Proportional gain of one slice at each code and pstep: kp/alpha interpolated over the rate
    codes measured (one of them: kp/alpha the same at every code)."""
    keys = list(p["kp_codes"])
    codes = [p["kp_at"].get(r, nearest_code(p, float(r) / 2)) for r in keys]
    norm = [p["kp_codes"][r] / p["alpha"][c] for r, c in zip(keys, codes)]
    order = np.argsort(codes)
    xs = np.array(codes)[order]
    table = np.zeros((NCODES, NSTEPS))
    for k in range(NSTEPS):
        ys = np.array([norm[i][k] for i in order])
        table[:, k] = np.interp(np.arange(NCODES), xs, ys) * p["alpha"]
    return table


def write_model_text(p, path):
    """The flat text the SystemVerilog model reads with $fscanf, in its order."""
    kp = kp_table(p)
    ki = ki_table(p)
    with open(path, "w") as out:
        out.write(" ".join(f"{v:.9e}" for v in p["f_code"]) + "\n")
        out.write(" ".join(f"{v:.9e}" for v in ki) + "\n")
        for c in range(NCODES):
            out.write(" ".join(f"{v:.9e}" for v in kp[c]) + "\n")
        out.write(f"{p['tau_dac']:.9e} {p['df_dvdd']:.9e} {p['df_dtemp']:.9e} {p['vdd']:.6f} {p['temp']:.6f}\n")
        out.write(f"{len(p['step_v'])} {p['step_dt']:.9e} {p['step_v0']:.9e}\n")
        out.write(" ".join(f"{v:.9e}" for v in p["step_v"]) + "\n")
        out.write(f"{len(p['istep_g'])} {p['istep_dt']:.9e}\n")
        out.write(" ".join(f"{v:.9e}" for v in p["istep_g"]) + "\n")
        for (a, b), (dt, g) in zip(CARRIES, p["carries"]):
            out.write(f"{a} {b} {len(g)} {dt:.9e}\n")
            out.write(" ".join(f"{v:.9e}" for v in g) + "\n")
        out.write(" ".join(f"{v:.9e}" for v in p["offset_v"]) + "\n")
        out.write(f"{p['noise_v']:.9e} {p['x45_ui']:.9e} {p['x225_ui']:.9e} {p['fire_ratio']:.9e}\n")
