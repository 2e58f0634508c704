#!/usr/bin/env python3
"""Command bench model: block decks and the channel's .ac at one corner, the model's parameters and its f0 error."""

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pawl import measure, model, post, raw  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent.parent
CORE_CODE = 4
SERVO_CODES = (1, 4, 31)
OTA_CODES = (1, 2, 4, 8, 16, 31)
NOISE_CODES = (1, 4, 31)
FOLLOWER_CODES = (1, 4, 31)
DAC_CODES = (1, 2, 4, 8, 16, 31)
MIM = "sky130_fd_pr__cap_mim_m3_1"
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\n"


class BenchError(Exception):
    """A simulation that failed or a figure that cannot be read."""


# NETLIST
@dataclass
class Core:
    """Capacitances of the core's nets, read from the netlist that the channel runs."""

    mims: list        # (net, net, w, l) of each cap_mim_m3_1
    wires: dict       # (net, net) -> F of the plain capacitors

    def wire(self, net, other=None):
        return sum(value for (a, b), value in self.wires.items()
                   if net in (a, b) and (other is None or other in (a, b)) and a != b)

    def mim_count(self, net, other):
        return [(w, l) for a, b, w, l in self.mims if {a, b} == {net, other}]


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        line = line.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def subckt_names(text):
    return {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?\w*", text.strip().lower())
    if not match:
        raise BenchError(f"'{text}' is not a number")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def read_core(path, cell="biquad_core", mim_needed=True):
    text = Path(path).read_text()
    lines = logical_lines(text)
    inside = False
    mims, wires, found = [], {}, False
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1].lower() == cell
            found = found or inside
            continue
        if head.startswith(".ends"):
            inside = False
            continue
        if not inside:
            continue
        if head.startswith("c") and len(words) >= 4:
            key = tuple(sorted((words[1].lower(), words[2].lower())))
            wires[key] = wires.get(key, 0.0) + spice_number(words[3])
        elif head.startswith("x") and MIM in [word.lower() for word in words]:
            values = dict(word.lower().split("=", 1) for word in words if "=" in word)
            count = int(spice_number(values.get("m", values.get("mult", "1"))))
            for _ in range(count):
                mims.append((words[1].lower(), words[2].lower(), spice_number(values["w"]), spice_number(values["l"])))
    if not found:
        raise BenchError(f"{path}: no subcircuit {cell}")
    if mim_needed and not mims:
        raise BenchError(f"{path}: {cell} holds no {MIM}")
    return Core(mims, wires)


# RUNS
@dataclass
class Run:
    folder: Path
    figures: dict

    def figure(self, name):
        if name not in self.figures:
            raise BenchError(f"{self.folder / 'run.log'}: no '{name}' printed")
        return self.figures[name]

    def raw(self, name):
        try:
            return raw.read(self.folder / name)
        except raw.RawError as error:
            raise BenchError(str(error)) from None


class Runner:
    """Runs decks as signoff does: title line, the corner's header, the cells' netlist, the deck."""

    def __init__(self, folder, header, netlist):
        self.folder = Path(folder)
        self.header = Path(header)
        self.netlist = Path(netlist)
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"{path}: no such file")
        self.cells = subckt_names(self.netlist.read_text())

    def expand(self, path):
        """The lines of a file with its includes inlined, less the files that define a netlist cell."""
        lines = []
        for line in Path(path).read_text().replace("$ROOT", str(ROOT)).splitlines():
            match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
            if not match:
                lines.append(line)
                continue
            target = Path(match.group(1).strip("'\""))
            target = target if target.is_absolute() else Path(path).parent / target
            if not target.is_file():
                raise BenchError(f"{path}: included file {target} not found")
            if subckt_names(target.read_text()) & self.cells:
                continue
            lines += self.expand(target)
        return lines

    def run(self, deck, name, parameters=None):
        deck = ROOT / deck
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        body = self.expand(deck)
        end = max(index for index, line in enumerate(body) if line.strip().lower() == ".end")
        overrides = [f".param {key}={value:.9g}" for key, value in (parameters or {}).items()]
        text = [body[0], f".include {self.header}", f".include {self.netlist}"] + body[1:end] + overrides + [".end"]
        (folder / "run.sp").write_text("\n".join(text) + "\n")
        (folder / ".spiceinit").write_text(SPICEINIT)
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
        with open(folder / "run.log", "w") as log:
            done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                  env=environment)
        output = (folder / "run.log").read_text(errors="replace")
        errors = [line for line in output.splitlines() if re.match(r"\s*error", line, re.IGNORECASE)]
        if done.returncode != 0 or errors:
            reason = errors[0] if errors else f"exit code {done.returncode}"
            raise BenchError(f"{deck.relative_to(ROOT)} failed in {folder}: {reason}")
        figures = {}
        for match in re.finditer(r"(?m)^([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)\s*$", output):
            figures[match.group(1)] = float(match.group(2))
        return Run(folder, figures)


# BLOCK FIGURES
def mim_capacitance(run):
    """C = ca (w + d)(l + d) fitted to the measured units, for any MIM of the netlist (F)."""
    sizes = {"unit": (30, 27.5), "lead": (27.5, 27.5), "comp": (14, 14), "small": (4, 4)}
    measured = [(w, l, run.figure(f"c_{name}_ff") * 1e-15) for name, (w, l) in sizes.items()]
    best = None
    for d in np.linspace(-1, 1, 2001):
        area = np.array([(w + d) * (l + d) for w, l, _ in measured])
        values = np.array([c for *_, c in measured])
        ca = np.sum(area * values) / np.sum(area * area)
        error = np.max(np.abs(ca * area / values - 1))
        if best is None or error < best[0]:
            best = (error, ca, d)
    error, ca, d = best
    if error > 2e-3:
        raise BenchError(f"MIM capacitance does not fit ca (w + d)(l + d), worst error {error:.2%}")
    return lambda w, l: ca * (w + d) * (l + d)


def core_capacitances(core, mim):
    """C1, C2, the lead and the z1-z2 coupling. Wiring to any other net counts as to ground."""
    def mims(net, other):
        return sum(mim(w, l) for w, l in core.mim_count(net, other))

    grounds = {"vss", "0", "gnd", "vdd", "vref"}
    c1 = sum(mim(w, l) for a, b, w, l in core.mims if "z1" in (a, b) and ({a, b} - {"z1"}) <= grounds)
    c2 = sum(mim(w, l) for a, b, w, l in core.mims if "z2" in (a, b) and ({a, b} - {"z2"}) <= grounds)
    c_lead = mims("z1", "f2") + core.wire("z1", "f2")
    c_couple = core.wire("z1", "z2")
    return {
        "c1": c1 + core.wire("z1") - core.wire("z1", "f2") - c_couple,
        "c2": c2 + core.wire("z2") - c_couple,
        "c_lead": c_lead,
        "c_couple": c_couple,
    }


# Inner nets of the drawn core as the extraction names them, against the block decks' parameters
FOLLOWER_WIRES = {"cwire_in": "in", "cwire_f2": "f2", "cwire_loop1": "xcfta1_loop", "cwire_loop2": "xcfta2_loop",
                  "cwire_src1": "xcfta1_xcf_src", "cwire_src2": "xcfta2_xcf_src"}
OTA_WIRES = {f"cw{index}_{net}": f"xcfta{index}_xota_{net}" for index in (1, 2)
             for net in ("cs", "d1", "d2", "t1", "t2", "p1", "p2")}
OTA_WIRES |= {f"cwq_{net}": f"xgmq_{net}" for net in ("cs", "d1", "d2", "t1", "t2", "p1", "p2", "sp", "snp", "sn")}


def wire_loads(core, names):
    """Total capacitance of each net; 0 where the netlist is a schematic without those nets."""
    return {parameter: core.wire(net) for parameter, net in names.items()}


def dac_units(run):
    """Unit current of each bit and leakage of one off unit, from the codes 0 and 2^bit."""
    leakage = run.figure("ibias_code0_na") * 1e-9 / 31
    units = []
    for bit in range(5):
        code = 2 ** bit
        units.append((run.figure(f"ibias_code{code}_na") * 1e-9 - (31 - code) * leakage) / code)
    return units, leakage


def table(bias, frequency, rows, kind="complex"):
    return model.Table(bias, frequency, np.array(rows), kind)


def spectrum(run, name):
    data = run.raw(name)
    if "onoise_spectrum" not in data:
        raise BenchError(f"{run.folder / name}: no onoise_spectrum")
    return data["frequency"].real, np.abs(data["onoise_spectrum"]) ** 2


def ota_figures(run):
    bias = [run.figure(f"ibn_code{code}") for code in OTA_CODES]
    output_data = run.raw("ota_output.raw")

    def current(data, code, source, path):
        key = f"i(v.xc{code}.{source})"
        if key not in data:
            raise BenchError(f"{path}: no vector {key}")
        return data[key]

    gm_data = {code: run.raw(f"ota_gm_c{code}.raw") for code in OTA_CODES}
    frequency = gm_data[OTA_CODES[0]]["frequency"]
    if any(data["frequency"].size != frequency.size for data in gm_data.values()):
        raise BenchError(f"{run.folder}: the codes' sweeps differ")

    def rows(source, sign=1):
        return [sign * current(gm_data[code], code, source, run.folder / f"ota_gm_c{code}.raw")
                for code in OTA_CODES]

    # x+ sources into its ammeter and x- sinks from it, so every gm comes out positive
    gm = {name: table(bias, frequency, [row / ibn for row, ibn in zip(rows(source, sign), bias)])
          for name, source, sign in (("gm1", "vo1xp", 1), ("gm2", "vo2xn", -1), ("gq", "vqxp", 1), ("g1", "vqxn", -1))}
    # each inn's ammeter carries the gate's current the other way
    admittance = {
        "ota1_input": table(bias, frequency, rows("vin1", -1)),
        "ota2_input": table(bias, frequency, rows("vin2", -1)),
        "gmq_input": table(bias, frequency, rows("vinq", -1)),
        "ota1_cross": table(bias, frequency, rows("xblocks.vnn1", -1)),
        "ota2_cross": table(bias, frequency, rows("xblocks.vnn2", -1)),
        "gmq_cross": table(bias, frequency, rows("xblocks.vnnq", -1)),
        "gmq_output": table(bias, output_data["frequency"],
                            [-current(output_data, code, "vqxn", run.folder / "ota_output.raw") for code in OTA_CODES]),
    }
    copy = -current(output_data, CORE_CODE, "vqxp", run.folder / "ota_output.raw")
    copy_capacitance = float(np.interp(1e3, output_data["frequency"], copy.imag / (2 * np.pi * output_data["frequency"])))
    tail = {
        "ota": model.Curve(bias, [run.figure(f"tail_ota_code{code}") / ibn for code, ibn in zip(OTA_CODES, bias)]),
        "gmq": model.Curve(bias, [run.figure(f"tail_gmq_code{code}") / ibn for code, ibn in zip(OTA_CODES, bias)]),
    }
    noise_bias = [bias[OTA_CODES.index(code)] for code in NOISE_CODES]
    noise = {}
    for name, output in (("ota1_xp", "o1xp"), ("ota2_xn", "o2xn"), ("gmq_xp", "qxp"), ("gmq_xn", "qxn")):
        found = [spectrum(run, f"ota_noise_{output}_c{code}.raw") for code in NOISE_CODES]
        noise[name] = table(noise_bias, found[0][0], [density for _, density in found], "positive")
    rows_correlation = []
    for code in NOISE_CODES:
        _, copy = spectrum(run, f"ota_noise_qxp_c{code}.raw")
        _, own = spectrum(run, f"ota_noise_qxn_c{code}.raw")
        noise_frequency, difference = spectrum(run, f"ota_noise_qdiff_c{code}.raw")
        rows_correlation.append(np.clip((copy + own - difference) / (2 * np.sqrt(copy * own)), -1, 1))
    noise["gmq_correlation"] = table(noise_bias, noise_frequency, rows_correlation, "linear")
    return gm, admittance, tail, noise, copy_capacitance


def follower_figures(run, iref):
    bias = [code * iref / 4 for code in FOLLOWER_CODES]
    alpha_data = run.raw("cf_alpha.raw")
    admittance_data = run.raw("cf_admittance.raw")
    frequency = alpha_data["frequency"]
    alpha, impedance, admittance, noise = {}, {}, {}, {}
    for follower in (1, 2):
        name = f"follower{follower}"
        keys = [f"i(vz{follower}_c{code})" for code in FOLLOWER_CODES]
        nodes = [f"v(f{follower}_c{code})" for code in FOLLOWER_CODES]
        for data, names in ((alpha_data, keys + nodes), (admittance_data, keys)):
            missing = [key for key in names if key not in data]
            if missing:
                raise BenchError(f"{run.folder}: no vector {missing[0]}")
        # z sources into its ammeter; the admittance is the current drawn from the ammeter's 1 V
        alpha[name] = table(bias, frequency, [alpha_data[key] for key in keys])
        impedance[name] = table(bias, frequency, [alpha_data[node] * ibn for node, ibn in zip(nodes, bias)])
        admittance[name] = table(bias, frequency, [-admittance_data[key] for key in keys])
        rows = []
        for code in FOLLOWER_CODES:
            noise_frequency, density = spectrum(run, f"cf_noise{follower}_c{code}.raw")
            rows.append(density)
        noise[name] = table(bias, noise_frequency, rows, "positive")
    return alpha, impedance, admittance, noise


def scaling_error(table, code, reference=CORE_CODE):
    """Largest |alpha(code) - alpha(4) taken at f 4/code| from f0/2 to 3 f0, rows at FOLLOWER_CODES."""
    row, base = FOLLOWER_CODES.index(code), FOLLOWER_CODES.index(reference)
    frequency = np.geomspace(0.5, 3, 40) * model.CODE_STEP * code
    measured = model.Table(table.bias[row:row + 1], table.frequency, table.values[row:row + 1])
    scaled = model.Table(table.bias[base:base + 1], table.frequency, table.values[base:base + 1])
    bias = table.bias[row]
    return float(np.max(np.abs(measured.at(bias, frequency) - scaled.at(bias, frequency, scaled=True))))


def dac_figures(run):
    """The impedances of vref and vcm and their noise at each code."""
    bias = [run.figure(f"ibias_code{code}_na") * 1e-9 for code in DAC_CODES]
    impedance = {}
    for name in ("vref", "vcm"):
        rows = []
        for code in DAC_CODES:
            data = run.raw(f"dac_{name}_c{code}.raw")
            if f"v({name})" not in data:
                raise BenchError(f"{run.folder}: no vector v({name}) at code {code}")
            rows.append(data[f"v({name})"])
        impedance[name] = table(bias, data["frequency"], rows)
    noise = {}
    for name in ("vref", "vcm"):
        rows = []
        for code in DAC_CODES:
            frequency, density = spectrum(run, f"dac_noise_{name}_c{code}.raw")
            rows.append(density)
        noise[name] = table(bias, frequency, rows, "positive")
    return impedance, noise


def servo_figures(runs, iref):
    bias = [code * iref / 4 for code in SERVO_CODES]
    rows, shares, vref_rows, noise_rows = [], [], [], []
    for code in SERVO_CODES:
        data = runs[code].raw("servo_loop.raw")
        closed = runs[code].raw("servo_vref.raw")
        for name, found in (("i(vout)", data), ("i(vamm)", data), ("i(vamm)", closed)):
            if name not in found:
                raise BenchError(f"{runs[code].folder}: no vector {name}")
        frequency = data["frequency"]
        rows.append(-data["i(vout)"])
        shares.append(data["i(vamm)"])
        vref_rows.append(closed["i(vamm)"])
        noise_frequency, density = spectrum(runs[code], "servo_noise.raw")
        noise_rows.append(density)
    return (table(bias, frequency, rows), table(bias, frequency, shares), table(bias, frequency, vref_rows),
            table(bias, noise_frequency, noise_rows, "positive"))


def envelope_figures(run):
    levels = sorted(int(match) for match in re.findall(r"peak_level(\d+)_pa", " ".join(run.figures)))
    if len(levels) < 2:
        raise BenchError(f"{run.folder / 'run.log'}: fewer than two envelope levels printed")
    frequencies = sorted({int(match) for match in re.findall(r"env_level\d+_(\d+)hz_pa", " ".join(run.figures))})
    peaks = [run.figure(f"peak_level{level}_pa") * 1e-12 for level in levels]
    current = [[run.figure(f"env_level{level}_{frequency}hz_pa") * 1e-12 for frequency in frequencies]
               for level in levels]
    return model.Envelope(peaks, frequencies, current), run.figure("class_a_na") * 1e-9


# BENCH
def corner_environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def reference_current(temperature):
    text = (ROOT / "bench/reference.spice").read_text()
    match = re.search(r"(?im)^\.param\s+iref0\s*=\s*(\S+)", text)
    if not match:
        raise BenchError("bench/reference.spice: no iref0")
    return spice_number(match.group(1)) * (temperature + 273.15) / 300.15


def build(environment):
    folder = Path(environment["SIGNOFF_DIR"])
    temperature = float(environment["SIGNOFF_TEMP"])
    iref = reference_current(temperature)
    runner = Runner(folder, environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"])
    core = read_core(environment["SIGNOFF_NETLIST"])

    mim = mim_capacitance(runner.run("bench/blocks/mim.sp", "mim"))
    capacitance = core_capacitances(core, mim)

    dac = runner.run("bench/blocks/bias_dac_codes.sp", "bias_dac")
    units, leakage = dac_units(dac)
    levels = {"vref_level": dac.figure(f"vref_code{CORE_CODE}_v")}

    code_levels = {f"{name}_code{code}": dac.figure(f"{name}_code{code}_v")
                   for name in ("vref", "vcm") for code in OTA_CODES}
    ota = runner.run("bench/blocks/ota.sp", "ota", code_levels | wire_loads(core, OTA_WIRES))
    gm, admittance, tail, noise, copy_capacitance = ota_figures(ota)

    follower = runner.run("bench/blocks/cf.sp", "cf", levels | wire_loads(core, FOLLOWER_WIRES))
    alpha, impedance, follower_admittance, follower_noise = follower_figures(follower, iref)
    admittance |= follower_admittance
    dac_impedance, dac_noise = dac_figures(dac)
    noise |= follower_noise | dac_noise

    channel = read_core(ROOT / "spice/pawl_biquad.spice", "pawl_channel", mim_needed=False)
    bp = {"c_bp": core.wire("bp") + channel.wire("bp") + copy_capacitance, "c_servo": channel.wire("servo")}
    servo_runs = {code: runner.run("bench/blocks/servo.sp", f"servo_code{code}",
                                   bp | {"code": code, "vref_level": dac.figure(f"vref_code{code}_v")})
                  for code in SERVO_CODES}
    servo, share, servo_vref, noise["servo"] = servo_figures(servo_runs, iref)

    envelope, class_a = envelope_figures(runner.run("bench/blocks/rectifier_envelope.sp", "rectifier_envelope"))

    parameters = model.Parameters(
        corner=environment["SIGNOFF_CORNER"], temperature=temperature,
        dac_units=units, dac_leakage=leakage,
        c1=capacitance["c1"], c2=capacitance["c2"], c_lead=capacitance["c_lead"], c_couple=capacitance["c_couple"],
        c_vref=core.wire("vref"),
        source_resistance=100e6,
        gm=gm, tail=tail, alpha=alpha, impedance=impedance, admittance=admittance, noise=noise,
        vref=dac_impedance["vref"], vcm=dac_impedance["vcm"], servo=servo, rectifier_share=share, servo_vref=servo_vref, envelope=envelope, class_a=class_a,
    )
    model.check(parameters)
    checks = {
        "alpha1_scaling_code1": scaling_error(alpha["follower1"], 1),
        "alpha1_scaling_code31": scaling_error(alpha["follower1"], 31),
        "alpha2_scaling_code1": scaling_error(alpha["follower2"], 1),
        "alpha2_scaling_code31": scaling_error(alpha["follower2"], 31),
    }
    return parameters, runner, checks


def main():
    try:
        environment = corner_environment()
        parameters, runner, checks = build(environment)
        parameters.save(Path(environment["SIGNOFF_DIR"]) / "model.json")
        channel = runner.run("bench/ac.sp", "ac")
        f0_hz, q, _ = measure.bandpass(*post.response(channel.folder))
        f0_model, q_model, gain_model = model.f0_q(parameters, CORE_CODE)
        figures = {
            "f0_model_hz": f0_model,
            "q_model": q_model,
            "f0_error_pct": abs(f0_model / f0_hz - 1) * 100,
            "f0_hz": f0_hz,
            "q": q,
            "q_error_pct": abs(q_model / q - 1) * 100,
            "gain_model_db": gain_model,
            "dr_model_db": model.dynamic_range(parameters, CORE_CODE),
            "c1_pf": parameters.c1 * 1e12,
            "c2_pf": parameters.c2 * 1e12,
            "c_lead_pf": parameters.c_lead * 1e12,
        } | checks
    except (BenchError, model.ModelError, measure.MeasureError, raw.RawError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"model: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
