"""Destac model bench."""
import argparse
import math
import re
import subprocess
import sys
import threading
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import decks  # noqa: E402
import equations as eq  # noqa: E402
import kit  # noqa: E402
import setting  # noqa: E402
import signals  # noqa: E402

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
INPUT_PP = 0.040
LOAD_100K = 100e3
# the ratio bench's 1 kOhm share (1.0101 kOhm beside the 100 kOhm load)
LOAD_1K = 1 / (1 / 1.0101e3 + 1 / 100e3)
NOISE_LOAD = 1e3
# the ratio bench's windows, as its post script takes them: ton + 8 us and ton + 32 us
WINDOW_1K = 26.5e-6
WINDOW_100K = 50.5e-6
SETTLED = 8e-6
# the decks' two input sources, 1 kOhm each (master.sp, node.sp, ratio.sp)
SOURCE_OHM = 1e3
# the reduced setting that the model's copy of the ratio bench steps to (AMP = 11, 1/8), and its
# window: the step at ton + 48 us, 1 us to settle, one period
AMP_CODE = 3
WINDOW_AMP = 67.5e-6
STEP_TIME = 66.5e-6
# the master deck's pins against the attenuator's loading of the sources
INPUT_TOLERANCE = 5e-4


class Missing(RuntimeError):
    pass


def rf_geometry(netlist_text):
    """W and L of Rf (subcircuit ddta_rf) as the netlist holds it."""
    match = re.search(r"(?ims)^\.subckt\s+ddta_rf\s+a\s+b\s+vss\s*$\s*^XR\s+a\s+b\s+vss\s+"
                      r"sky130_fd_pr__res_high_po\s+W=([\d.]+)\s+L=([\d.]+)", netlist_text)
    if not match:
        raise Missing("Rf (.subckt ddta_rf a b vss, XR a b vss res_high_po W= L=) not found in the netlist")
    return float(match[1]), float(match[2])


def rf_instance(netlist_text):
    """Rf's instance name inside ddta_core (lower case): XRF on the schematic, Magic's number when the
    master is extracted; the device from X to Y that is ddta_rf or a res_high_po."""
    match = re.search(r"(?ims)^\.subckt\s+ddta_core\b(.*?)^\.ends", netlist_text)
    if not match:
        raise Missing("no .subckt ddta_core in the netlist")
    found = re.findall(r"(?im)^(X\w+)\s+(?:x\s+y|y\s+x)\s+vss\s+(?:ddta_rf|sky130_fd_pr__res_high_po\w*)\b",
                       match[1])
    if len(found) != 1:
        raise Missing(f"Rf (X to Y in ddta_core): {len(found)} devices found")
    return found[0].lower()


def phasor_angle_deg_of_sine(phasor):
    """The PHASE of an ngspice sin() source whose signal is Re(phasor e^(jwt))."""
    return math.degrees(np.angle(phasor / -1j))


def master(corner, input_pp=INPUT_PP):
    """Gm_DDTA, Rf and the legs' ratio from the master deck; I_o by eq. (7)."""
    w, l = rf_geometry(corner.netlist.read_text())
    log = decks.run(decks.MODEL / "master.sp", corner, f"master_{input_pp * 1e3:g}m",
                    {"vinpp": input_pp, "rfw": w, "rfl": l})
    rf_sim = decks.figures(log, ["rf_sim_ohm"])["rf_sim_ohm"]
    data = decks.table(corner.folder / "master_tran.txt", ["time", "v(inp)", "v(inn)", "v(xm.x)", "v(xm.y)", "i(vp)"])
    t = data["time"]
    v_in = signals.fundamental(t, data["v(inp)"] - data["v(inn)"], SETTLED)
    v_rf = signals.fundamental(t, data["v(xm.x)"] - data["v(xm.y)"], SETTLED)
    i_p = signals.fundamental(t, data["i(vp)"], SETTLED)
    i_rf = v_rf / rf_sim
    head, body = kit.rf_at_corner(corner.header_text, w, l)
    rf = head + body
    if abs(rf / rf_sim - 1) > 0.005:
        raise Missing(f"Rf from the kit's equations, {rf:.2f} Ohm, differs from the simulator's {rf_sim:.2f} Ohm")
    gm_ddta = eq.ddta_gm(i_rf, v_in, v_rf)
    leg_ratio = i_p / i_rf
    _, held = signals.waveform.window(t, data["i(vp)"], SETTLED, 2)
    return {"rf": rf, "rf_head": head, "rf_body": body, "rf_sim": rf_sim, "v_in": v_in, "gm_ddta": gm_ddta,
            "leg_ratio": leg_ratio, "i_held": i_p, "i_o": eq.master_current(v_in, gm_ddta, rf, leg_ratio),
            "held_samples": held}


def amplitude_setting(corner, m, code=AMP_CODE, input_pp=INPUT_PP):
    """The attenuator's string and taps from the netlist, its resistors from the kit, and I_o at
    full scale and at setting code by the attenuator's equation and eq. (7)."""
    att = setting.attenuator(corner.netlist.read_text())
    ohms = setting.string_ohms(att, corner.header_text)
    r_string = sum(ohms)
    ratios = {k: setting.tap_ratio(att, k, ohms) for k in (0, code)}
    if abs(ratios[0] - 1) > 1e-9:
        raise Missing(f"AMP = 00 takes {ratios[0]:.4f} of the string, not all of it: the master deck's Gm is not the gates'")
    # the master deck's differential source: input_pp peak to peak, a sine from t = 0
    v_source = -1j * input_pp / 2
    pins = eq.attenuator_gain(1, r_string, SOURCE_OHM) * v_source
    if abs(m["v_in"] / pins - 1) > INPUT_TOLERANCE:
        raise Missing(f"input pins read {abs(m['v_in']) * 2e3:.4f} mV pp, the string of {r_string / 1e6:.4f} MOhm "
                      f"on the 1 kOhm sources gives {abs(pins) * 2e3:.4f}")
    i_o = {k: eq.setting_current(v_source, a, r_string, SOURCE_OHM, m["gm_ddta"], m["rf"], m["leg_ratio"])
           for k, a in ratios.items()}
    return {"code": code, "r_string": r_string, "units": len(ohms), "ratio": ratios[code], "pins": pins, "i_o": i_o}


def reduced(m, n, s, legs_curves, vref):
    """The master and the node at the reduced setting from their full-scale runs: I_o by the
    attenuator's equation; the master's and the other loads' harmonics scaled as a_k^n; Z_P and
    A_CL those of the full scale's swing, except the output leg's conductance, which the leg
    curves scale from the full scale's trajectory to the reduced one."""
    ratio = abs(s["i_o"][s["code"]] / s["i_o"][0])
    held = signals.scale_harmonics(m["held_samples"], ratio)
    r_eff = float(np.real(n["z_l"] / (1 - n["a_cl"])))
    full = signals.leg_conductance(m["held_samples"], r_eff, vref, legs_curves)
    small = signals.leg_conductance(held, r_eff, vref, legs_curves)
    if full <= 0 or small <= 0:
        raise Missing(f"the leg curves give a conductance of {full:.3g} and {small:.3g} S at the two swings")
    y_leg = n["y_leg"].real * small / full
    return ({"i_o": s["i_o"][s["code"]], "held_samples": held},
            n | {"y_p": n["y_p"] - n["y_leg"].real + y_leg, "other": signals.scale_phasors(n["other"], ratio),
                 "cm": signals.scale_phasors(n["cm"], ratio)},
            {"leg_static_full": full, "leg_static": small, "y_leg": y_leg})


def legs(corner, step=0.013):
    """The output leg's I(V_P) at inputs of 0, +-step and +-2 step (differential)."""
    decks.run(decks.MODEL / "leg.sp", corner, "leg", {"vdstep": step})
    columns = ["v(ps)"] + [f"i(vp{k})" for k in range(1, 6)]
    data = decks.table(corner.folder / "leg_ramp.txt", columns)
    return signals.LegCurves(data["v(ps)"], np.column_stack([data[c] for c in columns[1:]]), corner.vdd / 2)


def node(corner, m, load, name, input_pp=INPUT_PP):
    """Z_P, A_CL and Z_L at the swing that the master's current gives on this load."""
    swing = abs(m["i_o"]) * load / 2
    params = {"vinpp": input_pp, "vpamp": f"{swing:.6g}", "vpphase": f"{phasor_angle_deg_of_sine(m['i_o']):.4f}",
              "rload": "100k", "k1on": 1 if load < LOAD_100K / 2 else 0}
    decks.run(decks.MODEL / "node.sp", corner, name, params)
    table = corner.folder / f"{name}_tran.txt"
    (corner.folder / "node_tran.txt").replace(table)
    columns = ["time", "v(p)", "v(q)", "v(la)", "v(lb)", "i(vsrc)", "i(vmst)", "i(vsense)"]
    data = decks.table(table, columns)
    t = data["time"]
    h = {key: signals.spectrum(t, data[key], SETTLED, count=signals.PP_HARMONICS) for key in columns[1:]}
    v_p, v_q, i_l = h["v(p)"][1], h["v(q)"][1], h["i(vsense)"][1]
    lost = h["i(vsrc)"][1] - i_l + m["i_held"]
    other = h["i(vsrc)"] - h["i(vsense)"] - h["i(vmst)"]
    return {"swing": swing, "v_p": v_p, "a_cl": v_q / v_p, "y_p": lost / v_p, "z_l": (v_p - v_q) / i_l,
            "i_l": i_l, "other": other, "cm": (h["v(la)"] + h["v(lb)"]) / 2, "y_leg": (m["i_held"] + h["i(vmst)"][1]) / v_p}


def agreement_pct(model_pp, tran_pp):
    """abs(I_model - I_tran) / I_tran x 100, peak-to-peak."""
    if not tran_pp > 0:
        raise Missing(f"the transient's load current is {tran_pp}: no agreement can be read")
    return abs(model_pp - tran_pp) / tran_pp * 100


def z_of(y):
    return math.inf if y == 0 else 1 / y


def predict(m, n, legs_curves, vref):
    """Load current, its waveform and the common mode on one load."""
    # eq. (1) at the fundamental
    z_p = z_of(n["y_p"])
    i_l = eq.load_current(m["i_o"], z_p, n["z_l"], n["a_cl"])
    v_p = eq.node_voltage(m["i_o"], z_p, n["z_l"], n["a_cl"])
    shift = np.angle(n["v_p"]) - np.angle(v_p)

    # harmonics: one trajectory through the leg curves, less the other loads' harmonics at this V_P
    r_eff = float(np.real(n["z_l"] / (1 - n["a_cl"])))
    other = np.array(n["other"], dtype=complex)
    other[:2] = 0
    samples = signals.load_waveform(m["held_samples"], r_eff, vref, legs_curves,
                                    signals.synthesise(signals.rotate(other, shift)))
    harmonics = (np.fft.rfft(samples) * 2 / len(samples))[[2 * k for k in range(signals.PP_HARMONICS + 1)]]
    harmonics[0] = 0

    # printed waveform: eq. (1)'s fundamental, the harmonics in their places relative to it
    advance = np.angle(i_l) - np.angle(harmonics[1])
    waveform = signals.synthesise(signals.rotate(harmonics, -advance) * abs(i_l) / abs(harmonics[1]))

    # common mode: eq. (5) at the fundamental, the slave's measured terms above it
    cm = np.array(n["cm"], dtype=complex)
    cm[:2] = 0
    cm = signals.rotate(cm, shift)
    cm[1] = eq.common_mode(m["i_o"], z_p, n["z_l"], n["a_cl"])
    return {"i_l": i_l, "pp": signals.pp(waveform), "thd": signals.thd_pct(samples),
            "cm_pp": signals.pp(signals.synthesise(cm)), "covered": legs_curves.covers(m["held_samples"]), "z_p": z_p}


def noise(corner, m, n_1k):
    """Output current noise at 125 kHz into 1 kOhm: the master's contributions, and the slave's
    output noise through eq. (3)."""
    log = decks.run(decks.MODEL / "noise.sp", corner, "noise")
    devices, total, patched = decks.noise_contributions(log, "master")
    master_v, dropped = signals.noise_sum(devices)
    slave_devices, _, _ = decks.noise_contributions(log, "slave")
    slave_v, _ = signals.noise_sum(slave_devices)
    rf = f".xm.x1.{rf_instance(corner.netlist.read_text())}."
    rf_parts = [value for name, value in devices.items() if rf in name or "_r" + rf in name]
    kelvin = float(re.findall(r"(?im)^\.temp\s+(\S+)", corner.header_text)[-1]) + KELVIN
    expected = math.sqrt(4 * BOLTZMANN * kelvin * m["rf"]) / m["rf"] * NOISE_LOAD
    rf_ratio = math.sqrt(sum(v * v for v in rf_parts)) / expected if rf_parts else 0.0
    if not 0.8 < rf_ratio < 1.25:
        raise Missing(f"Rf makes {rf_ratio:.2f} of its thermal noise in .noise: poly resistors silent?")
    i_master = master_v / NOISE_LOAD
    i_slave = abs(eq.slave_noise_to_load(slave_v, z_of(n_1k["y_p"]), n_1k["z_l"], n_1k["a_cl"]))
    return {"total": math.hypot(i_master, i_slave), "master": i_master, "slave": i_slave, "slave_v": slave_v,
            "ngspice_total": total / NOISE_LOAD, "rf_ratio": rf_ratio, "patched": patched, "dropped": dropped}


def amp_bits(t, amp0, amp1, at, threshold):
    """The AMP code that the two bit pins hold at time at (each pin read against threshold)."""
    return int(np.interp(at, t, amp0) > threshold) + 2 * int(np.interp(at, t, amp1) > threshold)


def transient(corner, result):
    """The ratio bench's sequence on the whole circuit: calibration, 1 kOhm, then 100 kOhm; in
    the model's copy AMP then steps to the reduced setting for one settle and one period."""
    try:
        log = decks.run(decks.BENCHES / "ratio.sp", corner, "ratio", {"ampto": AMP_CODE},
                        before_endc=["wrdata ratio_cm.txt v(la) v(lb) v(amp0) v(amp1)"])
        result["code"] = decks.figures(log, ["code_at_done"])["code_at_done"]
        data = decks.table(corner.folder / "ratio_wave.txt", ["time", "iload"])
        cm = decks.table(corner.folder / "ratio_cm.txt", ["time", "v(la)", "v(lb)", "v(amp0)", "v(amp1)"])
        threshold = corner.params["vddd"] / 2
        held = {when: amp_bits(cm["time"], cm["v(amp0)"], cm["v(amp1)"], when, threshold)
                for when in (WINDOW_1K, STEP_TIME - 0.1e-6, WINDOW_AMP, WINDOW_AMP + 1 / signals.F_DRIVE)}
        if list(held.values()) != [0, 0, AMP_CODE, AMP_CODE]:
            raise Missing(f"AMP read {list(held.values())} at {', '.join(f'{w * 1e6:.1f}' for w in held)} us, "
                          f"not 0, 0, {AMP_CODE}, {AMP_CODE}")
        wave = signals.waveform
        _, i_1k = wave.window(data["time"], data["iload"], WINDOW_1K, 2)
        _, i_100k = wave.window(data["time"], data["iload"], WINDOW_100K, 2)
        _, i_amp = wave.window(data["time"], data["iload"], WINDOW_AMP, 1)
        _, v_cm = wave.window(cm["time"], (cm["v(la)"] + cm["v(lb)"]) / 2, WINDOW_100K, 2)
        _, v_cm_amp = wave.window(cm["time"], (cm["v(la)"] + cm["v(lb)"]) / 2, WINDOW_AMP, 1)
        result |= {"pp_1k": wave.pp(i_1k), "pp_100k": wave.pp(i_100k), "thd": wave.thd_pct(i_100k, 2),
                   "cm_pp": wave.pp(v_cm), "pp_amp": wave.pp(i_amp), "thd_amp": wave.thd_pct(i_amp, 1),
                   "cm_amp_pp": wave.pp(v_cm_amp)}
    except (decks.DeckError, Missing, ValueError) as error:
        result["error"] = str(error)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Destac model bench: block decks, the model, one transient")
    parser.add_argument("--no-transient", action="store_true", help="the model alone (records)")
    args = parser.parse_args(argv)
    corner = decks.Corner.from_environment()
    print(f"model: corner {corner.name}, {corner.vdd:g} V, folder {corner.folder}", flush=True)

    tran = {}
    worker = None
    if not args.no_transient:
        worker = threading.Thread(target=transient, args=(corner, tran))
        worker.start()

    m = master(corner)
    s = amplitude_setting(corner, m)
    m = m | {"i_o": s["i_o"][0]}
    curves = legs(corner)
    n_100k = node(corner, m, LOAD_100K, "node_100k")
    n_1k = node(corner, m, LOAD_1K, "node_1k")
    at_100k = predict(m, n_100k, curves, corner.vdd / 2)
    at_1k = predict(m, n_1k, curves, corner.vdd / 2)
    m_amp, n_amp, leg_amp = reduced(m, n_100k, s, curves, corner.vdd / 2)
    at_amp = predict(m_amp, n_amp, curves, corner.vdd / 2)
    if not at_100k["covered"]:
        print("model: I_o leaves the leg curves' input range; the leg's change is held at their edge", flush=True)
    z = noise(corner, m, n_1k)
    if z["patched"]:
        print(f"model: {len(z['patched'])} devices with negative thermal noise in .noise kept their other parts", flush=True)

    figures = {
        "rf_kit_ohm": m["rf"], "rf_sim_ohm": m["rf_sim"], "gm_ddta_ma_v": abs(m["gm_ddta"]) * 1e3,
        "gm_m_error_pct": (abs(eq.master_gm(m["gm_ddta"], m["rf"])) * m["rf"] - 1) * 100,
        "leg_ratio": abs(m["leg_ratio"]), "input_mvpp": 2 * abs(m["v_in"]) * 1e3,
        "model_io_uapp": 2 * abs(m["i_o"]) * 1e6,
        "a_cl_100k_mag": abs(n_100k["a_cl"]), "a_cl_100k_deg": math.degrees(np.angle(n_100k["a_cl"])),
        "zp_100k_mohm": abs(at_100k["z_p"]) / 1e6, "rp_100k_mohm": 1 / n_100k["y_p"].real / 1e6,
        "cp_100k_ff": n_100k["y_p"].imag / (2 * math.pi * signals.F_DRIVE) * 1e15,
        "leg_r_100k_mohm": 1 / n_100k["y_leg"].real / 1e6, "swing_100k_v": n_100k["swing"],
        "node_iload_uapp": 2 * abs(n_100k["i_l"]) * 1e6,
        "model_iload_uapp": at_100k["pp"] * 1e6, "model_iload_1k_uapp": at_1k["pp"] * 1e6,
        "model_load_ratio_pct": abs(at_100k["pp"] / at_1k["pp"] - 1) * 100,
        "model_thd_pct": at_100k["thd"], "model_thd_1k_pct": at_1k["thd"], "model_cm_mvpp": at_100k["cm_pp"] * 1e3,
        "model_noise_pa_rthz": z["total"] * 1e12, "noise_master_pa_rthz": z["master"] * 1e12,
        "noise_slave_pa_rthz": z["slave"] * 1e12, "noise_ngspice_master_pa_rthz": z["ngspice_total"] * 1e12,
        "rf_noise_ratio": z["rf_ratio"],
        "string_units": s["units"], "string_kohm": s["r_string"] / 1e3, "amp_code": s["code"],
        "amp_tap_ratio": s["ratio"], "input_pins_error_pct": (abs(m["v_in"] / s["pins"]) - 1) * 100,
        "model_iload_amp_uapp": at_amp["pp"] * 1e6, "model_thd_amp_pct": at_amp["thd"],
        "leg_r_amp_mohm": 1 / leg_amp["y_leg"] / 1e6,
        "leg_static_r_100k_mohm": 1 / leg_amp["leg_static_full"] / 1e6,
        "leg_static_r_amp_mohm": 1 / leg_amp["leg_static"] / 1e6,
        "rp_amp_mohm": 1 / n_amp["y_p"].real / 1e6,
    }
    if worker:
        worker.join()
        if "error" in tran:
            raise Missing(f"transient: {tran['error']}")
        figures |= {"tran_code_at_done": tran["code"], "tran_iload_uapp": tran["pp_100k"] * 1e6,
                    "tran_iload_1k_uapp": tran["pp_1k"] * 1e6,
                    "tran_load_ratio_pct": abs(tran["pp_100k"] / tran["pp_1k"] - 1) * 100,
                    "tran_thd_pct": tran["thd"], "tran_cm_mvpp": tran["cm_pp"] * 1e3}
        figures["amplitude_error_pct"] = agreement_pct(at_100k["pp"], tran["pp_100k"])
        figures |= {"tran_iload_amp_uapp": tran["pp_amp"] * 1e6, "tran_thd_amp_pct": tran["thd_amp"],
                    "tran_cm_amp_mvpp": tran["cm_amp_pp"] * 1e3,
                    "tran_amp_step_ratio": tran["pp_amp"] / tran["pp_100k"]}
        figures["amplitude_error_amp_pct"] = agreement_pct(at_amp["pp"], tran["pp_amp"])
    for name, value in figures.items():
        if not math.isfinite(value):
            raise Missing(f"{name} is not a number")
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (decks.DeckError, Missing, ValueError, OSError, subprocess.SubprocessError) as error:
        print(f"model: failed: {error}", file=sys.stderr)
        sys.exit(1)
