# linquad model bench

import json
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import calibrate, measure, ngspice, poles, trim
from .measure import MeasurementError
from .ngspice import SimulationError
from .trim import ROOT, TrimError

MID_CODE = 8
BANK = ("cpq", "cp", "cq")
CARD_CODES = (0, MID_CODE, 15)

# DAC units that no code switches: the base cell, and the pedestal too in tracking mode
DAC_BASE = {"iref": 7, "track": 11}

# exponents of the code scaling, each taken from the parameters named beside it
SCALING = (("alpha_gm", ("gm1", "gm2", "gm3")), ("alpha_source", ("gsource",)),
           ("beta_p", ("cp",)), ("beta_q", ("cq",)), ("beta_r", ("cr",)))
SOURCE = ROOT / "model/linquad.va"
TOP = ROOT / "spice/linquad.spice"

# held nodes of the block decks, and the sources that excite them in turn
HELD = ("p", "q", "r", "out")
EXCITED = ("p", "q", "r", "out", "vdd", "ref")
LEVELS = ["v(iin)", "v(xdut.xchain.q)", "v(xdut.xchain.r)", "v(iout)", "v(iref)"]
PINS = "v(vdd) v(code0) v(code1) v(code2) v(code3) v(track)"


class ModelError(RuntimeError):
    pass


def progress(text):
    print(f"model: {text}", flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def compile_model(folder):
    """Compile the Verilog-A model with OpenVAF into folder, and return the OSDI file."""
    if shutil.which("openvaf") is None:
        raise ModelError("openvaf is not on PATH")
    target = Path(folder) / "linquad.osdi"
    target.unlink(missing_ok=True)
    done = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True, text=True)
    if done.returncode != 0 or not target.is_file():
        raise ModelError(f"openvaf failed on {SOURCE.name}: {(done.stdout + done.stderr).strip()[-400:]}")
    return target


def dac_base(mode):
    """Return the DAC units that no code switches in mode."""
    if mode not in DAC_BASE:
        raise ModelError(f"mode {mode!r}: the model bench knows only {', '.join(DAC_BASE)}")
    return DAC_BASE[mode]


def periphery():
    """Return the macro's chain without the core and the bank, as a subcircuit with P, Q and R as ports."""
    text = TOP.read_text()
    found = re.search(r"^\.subckt linquad_chain .*?^\.ends linquad_chain", text, re.M | re.S)
    if not found:
        raise ModelError(f"{TOP.name} has no linquad_chain subcircuit")
    lines = found.group(0).splitlines()
    header = lines[0].split()
    if header[2:] != ["VDD", "VSS", "IIN", "IOUT", "IREF", "RANGE", "CODE0", "CODE1", "CODE2", "CODE3", "TRACK", "G"]:
        raise ModelError(f"linquad_chain has the ports {' '.join(header[2:])}, not those the model bench expects")
    body = [line for line in lines[1:-1] if not re.match(r"(?i)x(core|cap)\s", line)]
    if len(body) != len(lines) - 4:
        raise ModelError("linquad_chain does not hold exactly one xcore and one xcap")
    return [".subckt model_periphery VDD VSS IIN IOUT IREF RANGE CODE0 CODE1 CODE2 CODE3 TRACK Q R",
            *body, ".ends model_periphery"]


def transfer_lines(frequency, output="point", sweep=False):
    """Control lines that write the transfer at f to {output}, and over the pole fit's band to {sweep}."""
    analyses = [(output, f"lin 1 {frequency:g} {frequency:g}")]
    if sweep:
        analyses.append(("sweep", f"dec {poles.SWEEP_POINTS_PER_DECADE} {frequency / poles.SWEEP_BELOW:g} "
                                  f"{poles.SWEEP_ABOVE * frequency:g}"))
    lines = []
    for name, analysis in analyses:
        lines += [f"ac {analysis}", f"let hr = real({trim.TRANSFER})", f"let hi = imag({trim.TRANSFER})",
                  f"wrdata {{{name}}} hr hi"]
    return lines


def check_pins(path, code, mode, vdd):
    """Raise ModelError unless the pins in a wrdata file of PINS carry the supply, code and the TRACK level of mode."""
    _, supply, *bits, track = measure.read_wrdata(path, 6)

    # A failed operating point falls back to ngspice's transient one at time 0, where the ramped supply is still off
    if abs(supply[0] - vdd) > 1e-3 * vdd:
        raise ModelError(f"{path.name}: VDD reads {supply[0]:.3g} V, not {vdd:g} V, so the operating point failed "
                         f"and ngspice fell back to its transient one at time 0")
    carried = sum(2**bit for bit, volts in enumerate(bits) if volts[0] > vdd / 2)
    if carried != code:
        raise ModelError(f"{path.name}: the CODE pins carry code {carried}, not {code}")
    if int(track[0] > vdd / 2) != trim.MODES[mode]:
        raise ModelError(f"{path.name}: TRACK reads {track[0]:.3g} V, which is not {mode} mode")


def read_point(path):
    _, real, imaginary = measure.read_wrdata(path, 2)
    return complex(real[0], imaginary[0])


def chain(corner, range_, code):
    """Run the macro at code: its operating point, and at mid code the transfer at f and over the fit's band."""
    frequency = trim.FREQUENCIES[range_]
    mid = code == MID_CODE
    control = ["op", "wrdata {op} " + " ".join(LEVELS), f"wrdata {{pins}} {PINS}"]
    control += transfer_lines(frequency, sweep=True) if mid else []
    params = {"range": range_, "f_sig": f"{frequency:g}", "code": code}
    paths = corner.simulate(f"chain{range_}_{code}", f"macro, range {range_}, code {code}", params, control,
                            ["op", "pins", *(["point", "sweep"] if mid else [])])
    check_pins(paths["pins"], code, corner.mode, corner.vdd)
    _, *columns = measure.read_wrdata(paths["op"], len(LEVELS))
    levels = dict(zip(("p", "q", "r", "out", "ref"), (column[0] for column in columns)))
    if not mid:
        return levels, None
    return levels, (read_point(paths["point"]), *poles.read_sweep(paths["sweep"]))


def block_circuit(corner, range_, code):
    """Return the lines of the three block circuits, each with its own held nodes."""
    bits = [(code >> bit) & 1 for bit in range(4)]
    track = trim.MODES[corner.mode]
    vdd = corner.vdd
    return [
        *periphery(),

        # core, its gate G tied to P as in the macro
        "xkcore kvdd 0 kp kq kr kp linquad_core",
        "vkvdd kvdd 0 dc {vdd} ac {avdd}",
        "vkp kp 0 dc {vp0} ac {ap}",
        "vkq kq 0 dc {vq0} ac {aq}",
        "vkr kr 0 dc {vr0} ac {ar}",

        # bank, switched by the drivers' levels
        "xbcap vdd 0 bp bq brng brngb linquad_capbank",
        "vbp bp 0 dc {vp0} ac {ap}",
        "vbq bq 0 dc {vq0} ac {aq}",
        f"vbrng brng 0 dc {range_ * vdd:g}",
        f"vbrngb brngb 0 dc {(1 - range_) * vdd:g}",

        # drivers, reference, DAC, bias and output with their wire loads
        # IREF keeps its source in tracking mode too, where it sinks into its own diode and the DAC ignores it.
        "xperiphery vdd 0 xp xout xref xrange xc0 xc1 xc2 xc3 xtrack xq xr model_periphery",
        "vxp xp 0 dc {vp0} ac {ap}",
        "vxq xq 0 dc {vq0} ac {aq}",
        "vxr xr 0 dc {vr0} ac {ar}",
        "vxout xout 0 dc {vout0} ac {aout}",
        "ixref 0 xref dc 10u ac {aref}",
        "rxref xref 0 10meg",
        "cxref xref 0 1p",
        f"vxrange xrange 0 dc {range_ * vdd:g}",
        *[f"vxc{bit} xc{bit} 0 dc {level * vdd:g}" for bit, level in enumerate(bits)],
        f"vxtrack xtrack 0 dc {track * vdd:g}",

        "vdd vdd 0 dc {vdd}",
    ]


HOLDS = ["vkp", "vkq", "vkr", "vkvdd", "vbp", "vbq", "vxp", "vxq", "vxr", "vxout"]


def blocks(corner, range_, code, levels):
    """Return the admittances of the core, the bank and the rest at f, and the DC of the held nodes."""
    frequency = trim.FREQUENCIES[range_]
    control = ["op", "wrdata {dc} " + " ".join(f"i({hold})" for hold in HOLDS) + " v(xref)"]
    for excited in EXCITED:
        control += [*(f"alterparam a{name}={int(name == excited)}" for name in EXCITED), "reset",
                    f"ac lin 1 {frequency:g} {frequency:g}"]
        control += [f"let {hold}_re = real(i({hold}))" for hold in HOLDS]
        control += [f"let {hold}_im = imag(i({hold}))" for hold in HOLDS]
        control += ["let ref_re = real(v(xref))", "let ref_im = imag(v(xref))"]
        control += [f"wrdata {{{excited}}} " + " ".join(f"{hold}_re {hold}_im" for hold in HOLDS) + " ref_re ref_im"]
    params = {"vp0": f"{levels['p']:.9g}", "vq0": f"{levels['q']:.9g}", "vr0": f"{levels['r']:.9g}",
              "vout0": f"{levels['out']:.9g}", **{f"a{name}": 0 for name in EXCITED}}
    paths = corner.simulate(f"blocks{range_}_{code}", f"blocks, range {range_}, code {code}", params, control,
                            ["dc", *EXCITED], circuit=block_circuit(corner, range_, code))
    return read_blocks(paths)


def read_blocks(paths):
    """Return the admittances and the DC of the held nodes from the wrdata files of a block run."""
    _, *dc = measure.read_wrdata(paths["dc"], len(HOLDS) + 1)
    dc = {hold: column[0] for hold, column in zip(HOLDS + ["ref"], dc)}

    # admittance into each block: a held source's current flows out of the block, so Y = -i
    admittance = {}
    for excited in EXCITED:
        _, *columns = measure.read_wrdata(paths[excited], 2 * len(HOLDS) + 2)
        values = [complex(columns[2 * k][0], columns[2 * k + 1][0]) for k in range(len(HOLDS) + 1)]
        for hold, value in zip(HOLDS, values):
            admittance[hold, excited] = -value
        admittance["ref", excited] = values[-1]  # an impedance, since IREF is fed by a current
    return admittance, dc


def parameters(range_, levels, admittance, dc):
    """Return the model's parameters from the block admittances at f, named as in the model."""
    omega = 2 * np.pi * trim.FREQUENCIES[range_]

    def y(hold, excited):
        return admittance[hold, excited]

    # core: P, Q, R and VDD
    gm1 = -y("vkp", "q").real
    gds1 = -y("vkp", "vdd").real
    gmb1 = y("vkp", "p").real - gm1 - gds1
    gm2 = y("vkq", "p").real
    gds2 = y("vkq", "q").real
    gm3 = -y("vkr", "q").real
    gds3 = -y("vkr", "vdd").real
    gmb3 = y("vkr", "r").real - gm3 - gds3
    core_pq = -(y("vkp", "q") + y("vkq", "p")).imag / (2 * omega)
    core_qr = -(y("vkq", "r") + y("vkr", "q")).imag / (2 * omega)
    core_p = sum(y("vkp", node).imag for node in "pqr") / omega
    core_q = sum(y("vkq", node).imag for node in "pqr") / omega
    core_r = sum(y("vkr", node).imag for node in "pqr") / omega

    # bank: C' and the plates
    bank_pq = -(y("vbp", "q") + y("vbq", "p")).imag / (2 * omega)
    bank_p = (y("vbp", "p") + y("vbp", "q")).imag / omega
    bank_q = (y("vbq", "q") + y("vbq", "p")).imag / omega

    # rest of the chain: sink at P, source at Q, mirror at R, output
    rest = {node: sum(y(f"vx{node}", other) for other in HELD) for node in HELD}
    gsink = y("vxp", "p").real
    gsource = y("vxq", "q").real
    gmirror = y("vxr", "r").real
    mirror = y("vxout", "r").real / gmirror
    gout = y("vxout", "out").real

    # reference pin, its impedance seen through its own source's 10 MOhm
    gref = (1 / admittance["ref", "ref"]).real - 1e-7

    values = {
        "vp0": levels["p"], "vq0": levels["q"], "vr0": levels["r"], "vout0": levels["out"],
        "vref0": dc["ref"], "iout_dc": dc["vxout"], "iref0": 10e-6 - dc["ref"] / 10e6,
        "gm1": gm1, "gm2": gm2, "gm3": gm3, "gmb1": gmb1, "gds1": gds1, "gds2": gds2,
        "gsink": gsink, "gsource": gsource, "gmb3": gmb3, "gds3": gds3, "gmirror": gmirror, "mirror": mirror,
        "gout": gout, "gref": gref,
        "cpq": core_pq + bank_pq,
        "cp": core_p + bank_p + rest["p"].imag / omega,
        "cq": core_q + bank_q + rest["q"].imag / omega,
        "cqr": core_qr,
        "cr": core_r + rest["r"].imag / omega,
        "cout": rest["out"].imag / omega,
    }
    checks = {
        "bank_loss_s": y("vbp", "p").real,
        "rest_pq_s": abs(y("vxp", "q")),
        "dc_p_a": dc["vkp"] + dc["vbp"] + dc["vxp"],
        "dc_q_a": dc["vkq"] + dc["vbq"] + dc["vxq"],
        "dc_r_a": dc["vkr"] + dc["vxr"],
        "ref_out": abs(y("vxout", "ref")),
    }
    return values, checks


def card_line(card):
    return ".model linquad_model linquad " + " ".join(f"{name}={value:.9g}" for name, value in card.items())


def model_circuit(card):
    """Return the lines that put the model in the macro's fixture, named as the macro is."""
    return [
        f'.include "{ROOT / "benches/sources.spice"}"',
        card_line(card),
        "ndut vdd vss iin iout iref range code0 code1 code2 code3 track linquad_model",
    ]


def model_params(by_range, range_):
    """Return the card for range_: its own values at its f, with the capacitor bank of both ranges."""
    low, high = by_range[0], by_range[1]
    card = {name: value for name, value in by_range[range_].items() if name not in BANK}
    for name in BANK:
        card[f"{name}_low"], card[f"{name}_high"] = low[name], high[name]
    return card


def run_model(corner, card, range_):
    """Run the model in the macro's fixture at mid code: the transfer at f and over the pole fit's band."""
    frequency = trim.FREQUENCIES[range_]
    control = ["op", *transfer_lines(frequency, sweep=True)]
    params = {"range": range_, "f_sig": f"{frequency:g}", "code": MID_CODE}
    paths = corner.simulate(f"model{range_}", f"model, range {range_}, code {MID_CODE}", params, control,
                            ["point", "sweep"], circuit=model_circuit(card))
    return (read_point(paths["point"]), *poles.read_sweep(paths["sweep"]))


def model_codes(corner, card, range_):
    """Run the model at every code and return its transfer at f by code, with the CODE pins checked."""
    frequency = trim.FREQUENCIES[range_]
    control = []
    for code in trim.CODES:
        control += [f"alterparam code={code}", "reset", "op", f"wrdata {{pins{code}}} {PINS}",
                    *transfer_lines(frequency, f"ac{code}")]
    params = {"range": range_, "f_sig": f"{frequency:g}", "code": 0}
    outputs = [f"{kind}{code}" for code in trim.CODES for kind in ("pins", "ac")]
    paths = corner.simulate(f"model{range_}_codes", f"model, range {range_}, every code", params, control,
                            outputs, circuit=model_circuit(card))
    for code in trim.CODES:
        check_pins(paths[f"pins{code}"], code, corner.mode, corner.vdd)
    return np.array([read_point(paths[f"ac{code}"]) for code in trim.CODES])


def first_order(values, range_):
    """Zero and pole of the core over f to first order, from the parameters."""
    frequency = trim.FREQUENCIES[range_]
    gp = values["gmb1"] + values["gds1"] + values["gsink"]
    zero = values["gm2"] / values["cpq"]
    pole = values["gm1"] * values["gm2"] / (values["cpq"] * (values["gm2"] + gp))
    return zero / (2 * np.pi * frequency), pole / (2 * np.pi * frequency)


def main_pole(frequencies, transfer, frequency):
    """Lowest pole over f outside the doublets, from the second-pole bench's fit."""
    found, zeros, *_ = poles.find_poles(frequencies, transfer)
    single, _ = poles.split_doublets(found, zeros)
    if single.size == 0:
        raise MeasurementError("the fit leaves no pole outside doublets")
    return float(np.abs(single[0])) / frequency


def characterise(corner, code):
    """Run the macro and the blocks at code in both ranges, and return the parameters and the macro's curves."""
    results = {}
    for range_, frequency in trim.FREQUENCIES.items():
        progress(f"corner {corner.name}, range {range_}, macro at code {code}, {frequency / 1e3:g} kHz")
        levels, curves = chain(corner, range_, code)
        progress(f"range {range_} levels: P {levels['p']:.4f} V, Q {levels['q']:.4f} V, R {levels['r']:.4f} V, "
                 f"IOUT {levels['out']:.4f} V, IREF {levels['ref']:.4f} V")

        progress(f"range {range_}, core, bank and the rest of the chain held at those levels")
        admittance, dc = blocks(corner, range_, code, levels)
        values, checks = parameters(range_, levels, admittance, dc)
        progress(f"range {range_} gm1 {1e6 * values['gm1']:.1f} uS, gm2 {1e6 * values['gm2']:.1f} uS, "
                 f"gm3 {1e6 * values['gm3']:.1f} uS, gmb1 {1e6 * values['gmb1']:.1f} uS, "
                 f"gds1 {1e6 * values['gds1']:.2f} uS, gsink {1e6 * values['gsink']:.2f} uS, "
                 f"gds2 {1e6 * values['gds2']:.2f} uS, gsource {1e6 * values['gsource']:.2f} uS")
        progress(f"range {range_} C' {1e12 * values['cpq']:.3f} pF, Cp {1e12 * values['cp']:.3f} pF, "
                 f"Cq {1e12 * values['cq']:.3f} pF, Cqr {1e12 * values['cqr']:.3f} pF, Cr {1e12 * values['cr']:.3f} pF, "
                 f"gmb3 {1e6 * values['gmb3']:.1f} uS, gds3 {1e6 * values['gds3']:.2f} uS, "
                 f"mirror input {1e6 * values['gmirror']:.1f} uS, mirror ratio {values['mirror']:.2f}")
        progress(f"range {range_} output DC {1e6 * values['iout_dc']:.3f} uA; checks: bank loss "
                 f"{1e6 * checks['bank_loss_s']:.3f} uS, rest P-Q coupling {1e6 * checks['rest_pq_s']:.3f} uS, "
                 f"DC sums at P {1e9 * checks['dc_p_a']:.2f} nA, Q {1e9 * checks['dc_q_a']:.2f} nA, "
                 f"R {1e9 * checks['dc_r_a']:.2f} nA, IREF to output {checks['ref_out']:.3g} A/A")
        results[range_] = (values, curves)
    return results


def positive(by_code, code, range_, name):
    """Return a parameter of the block simulations, or raise ModelError unless it is finite and positive."""
    value = float(by_code[code][range_][name])
    if not math.isfinite(value) or value <= 0:
        raise ModelError(f"{name} at code {code}, range {range_}, reads {value}, so its code scaling can't be fitted")
    return value


def scaled_cards(by_code, mode):
    """Return the card of each range at mid code in mode, with exponents of the code scaling below and above it."""
    base = dac_base(mode)
    current = {code: np.log((base + code) / (base + MID_CODE)) for code in CARD_CODES}
    cards = {}
    for range_ in trim.FREQUENCIES:
        card = model_params(by_code[MID_CODE], range_)
        card["n0"] = base
        card["track_mode"] = trim.MODES[mode]
        for exponent, names in SCALING:
            for side, end in (("low", CARD_CODES[0]), ("high", CARD_CODES[-1])):
                slopes = [np.log(positive(by_code, end, range_, name) / positive(by_code, MID_CODE, range_, name))
                          / current[end] for name in names]
                card[f"{exponent}_{side}"] = float(np.mean(slopes))
            progress(f"range {range_} {exponent} {card[exponent + '_low']:.3f} below code {MID_CODE}, "
                     f"{card[exponent + '_high']:.3f} above, from {', '.join(names)}")
        cards[range_] = card
    return cards


def compare(corner):
    """Compare the model with the macro at mid code and at every code in both ranges, and print the figures."""
    results = {code: characterise(corner, code) for code in CARD_CODES}
    by_code = {code: {range_: values for range_, (values, _) in found.items()} for code, found in results.items()}
    cards = scaled_cards(by_code, corner.mode)

    # the row: mid code with the card taken there
    for range_, (values, (netlist_point, frequencies, netlist_transfer)) in results[MID_CODE].items():
        frequency = trim.FREQUENCIES[range_]
        progress(f"range {range_}, model in the macro's fixture at code {MID_CODE}")
        model_point, model_frequencies, model_transfer = run_model(corner, cards[range_], range_)

        netlist_lag = lag_deg(netlist_point)
        model_lag = lag_deg(model_point)
        zero, pole = first_order(values, range_)
        progress(f"range {range_}: first-order zero {zero:.3f} f, pole {pole:.3f} f; "
                 f"model minus netlist {model_lag - netlist_lag:+.3f} deg")
        figure("range", range_)
        figure("netlist_lag_deg", netlist_lag)
        figure("model_lag_deg", model_lag)
        figure("phase_error_deg", abs(model_lag - netlist_lag))
        figure("netlist_gain_db", 20 * np.log10(abs(netlist_point)))
        figure("model_gain_db", 20 * np.log10(abs(model_point)))
        figure("netlist_pole_ratio", main_pole(frequencies, netlist_transfer, frequency))
        figure("model_pole_ratio", main_pole(model_frequencies, model_transfer, frequency))

    # every code through the code scaling, for the long runs that use the model
    curves = {}
    for range_, frequency in trim.FREQUENCIES.items():
        progress(f"range {range_}, macro and model at every code")
        _, transfers = trim.search_codes(corner, range_, frequency)
        netlist_lags = measure.ac_lag_deg(transfers)
        model_lags = measure.ac_lag_deg(model_codes(corner, cards[range_], range_))
        curves[range_] = [float(lag) for lag in model_lags]
        errors = model_lags - netlist_lags
        progress(f"range {range_} model minus netlist in deg by code 0 to 15: " + " ".join(f"{e:+.2f}" for e in errors))
        code, _ = calibrate.calibrate(lambda code: netlist_lags[code])
        model_code, _ = calibrate.calibrate(lambda code: model_lags[code])
        progress(f"range {range_} trims to code {code} on the macro and {model_code} on the model")
        figure("range", range_)
        figure("code_error_deg", float(np.max(np.abs(errors))))

    path = corner.folder / "cards.json"
    path.write_text(json.dumps({"corner": corner.name, "mode": corner.mode, "cards": cards, "lags": curves},
                               indent=1) + "\n")
    progress(f"cards and the model's lag at every code, for the long runs, written to {path}")


def lag_deg(point):
    return float(measure.ac_lag_deg(np.array([point]))[0])


def main():
    try:
        corner = trim.Corner()
        progress(f"{corner.mode} mode, DAC base of {dac_base(corner.mode)} units")
        ngspice.write_spiceinit(corner.folder, [compile_model(corner.folder)])
        compare(corner)
    except (ModelError, TrimError, SimulationError, MeasurementError) as error:
        sys.exit(f"model: failed: {error}")


if __name__ == "__main__":
    main()
