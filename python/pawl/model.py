"""Small-signal, noise and large-signal model of the channel, from block figures at one corner.

The core is two nodes. z1 carries C1, the lead capacitor Cff to f2, gm_q's x- output (G1) and
the wiring, device and output admittances Y1. Follower 1 conveys the current at f1 (the input
less gm2 v2 from OTA2's x-) to z1 with tracking alpha1. Follower 2 conveys gm1 v1 from OTA1's x+
and the lead capacitor's current s Cff v1 to z2 with alpha2. z2 carries C2 and Y2, and a small
wiring capacitance Cc joins z1 and z2. Each follower's alpha and input impedance Z are measured
with its own load on f, the lead capacitor to ground included, so f2 sits at
v_f2 = Z2 (gm1 + s Cff) v1 and z1 loses s Cff (v1 - v_f2) through the lead capacitor. Currents
into each node sum to zero:

    (s(C1 + Cff + Cc) - s Cff Z2 (gm1 + s Cff) + Y1 + G1) v1 + (alpha1 gm2 - s Cc) v2 = alpha1 i_in
    -(alpha2 (gm1 + s Cff) + s Cc) v1 + (s(C2 + Cc) + Y2) v2 = 0

so that, with ideal followers and nothing but the named elements,

    D(s) = s^2 (C1 + Cff) C2 + s (C2 G1 + alpha1 alpha2 gm2 Cff) + alpha1 alpha2 gm1 gm2.

With Cff = 0 this is the characteristic equation of the paper (Walde and Ahmad, "Realization of a
New Current Mode Second-Order Biquad Using Two Current Follower Transconductance Amplifiers
(CFTAs)", section 3) except that alpha2 does not multiply s C2 G1. G1 is grounded at z1 and its
current does not pass a follower, which also gives the sensitivities of section 4 (1/2 of Q to
each alpha). The lead capacitor adds to C1 and damps the loop by gm2 Cff, which cancels the lag
of the OTAs' mirrors. Every transconductance, tracking and admittance is complex and taken at
frequency, so D(s) is not a polynomial and f0 and Q are read from the predicted response.

The band-pass current is gm_q's x+ copy of its x- current, i_bp = gq v1, and the offset servo adds
its correction to bp ahead of the ammeter, so the current into the rectifier is
i_bp R / (1 + T), with T = f_s S(f) / (j f) the servo's loop gain, f_s its corner and S its sense
lag, and R the share of bp's current that enters the rectifier rather than bp's capacitance.
"""

import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from pawl import measure

BOLTZMANN = 1.380649e-23
FULL_SCALE = 1e-9
NOISE_BAND = (100.0, 20e3)
THD_LIMIT_DB = -30.0
CODE_STEP = 250.0


class ModelError(Exception):
    """Parameters that are missing, garbled or out of range."""


# TABLES
@dataclass
class Table:
    """A response measured at a few bias currents (rows), each against frequency.

    kind "complex" interpolates log magnitude and phase, "positive" the log of the value and
    "linear" the value itself. A scaled lookup takes each row at f times its own bias over the
    bias asked for, which is the frequency scaling of a circuit whose currents all follow one
    bias and whose capacitances stay put.
    """

    bias: np.ndarray
    frequency: np.ndarray
    values: np.ndarray
    kind: str = "complex"

    def __post_init__(self):
        self.bias = np.atleast_1d(np.asarray(self.bias, dtype=float))
        self.frequency = np.atleast_1d(np.asarray(self.frequency, dtype=float))
        dtype = complex if self.kind == "complex" else float
        self.values = np.asarray(self.values, dtype=dtype).reshape(self.bias.size, self.frequency.size)
        if self.kind not in ("complex", "positive", "linear"):
            raise ModelError(f"unknown table kind '{self.kind}'")
        if np.any(self.bias <= 0) or np.any(np.diff(self.bias) <= 0):
            raise ModelError("table biases must be positive and rising")
        if np.any(self.frequency <= 0) or np.any(np.diff(self.frequency) <= 0):
            raise ModelError("table frequencies must be positive and rising")
        if not np.all(np.isfinite(self.values)):
            raise ModelError("table holds values that are not finite")
        if self.kind == "positive" and np.any(self.values <= 0):
            raise ModelError("a positive table holds values at or below zero")

    def _row(self, row, frequency):
        log_f = np.log(self.frequency)
        at = np.log(frequency)
        values = self.values[row]
        if self.kind == "complex":
            magnitude = np.interp(at, log_f, np.log(np.maximum(np.abs(values), 1e-300)))
            phase = np.interp(at, log_f, np.unwrap(np.angle(values)))
            return magnitude, phase
        if self.kind == "positive":
            return np.interp(at, log_f, np.log(values)), None
        return np.interp(at, log_f, values), None

    def at(self, bias, frequency, scaled=False):
        frequency = np.asarray(frequency, dtype=float)
        position = float(np.interp(np.log(bias), np.log(self.bias), np.arange(self.bias.size)))
        low = min(int(position), max(self.bias.size - 2, 0))
        weight = position - low if self.bias.size > 1 else 0.0
        rows = [low] if self.bias.size == 1 else [low, low + 1]
        parts = []
        for row in rows:
            shift = self.bias[row] / bias if scaled else 1.0
            parts.append(self._row(row, frequency * shift))
        if len(parts) == 1:
            first, phase = parts[0]
        else:
            first = (1 - weight) * parts[0][0] + weight * parts[1][0]
            phase = None if parts[0][1] is None else (1 - weight) * parts[0][1] + weight * parts[1][1]
        if self.kind == "complex":
            return np.exp(first + 1j * phase)
        if self.kind == "positive":
            return np.exp(first)
        return first

    def to_dict(self):
        data = {"kind": self.kind, "bias": self.bias.tolist(), "frequency": self.frequency.tolist()}
        if self.kind == "complex":
            data["real"] = self.values.real.tolist()
            data["imag"] = self.values.imag.tolist()
        else:
            data["values"] = self.values.tolist()
        return data

    @classmethod
    def from_dict(cls, data):
        kind = data["kind"]
        if kind == "complex":
            values = np.asarray(data["real"], dtype=float) + 1j * np.asarray(data["imag"], dtype=float)
        else:
            values = data["values"]
        return cls(data["bias"], data["frequency"], values, kind)


@dataclass
class Envelope:
    """Mean envelope current of the rectifier against input peak (rows, first 0) and frequency."""

    peak: np.ndarray
    frequency: np.ndarray
    current: np.ndarray

    def __post_init__(self):
        self.peak = np.asarray(self.peak, dtype=float)
        self.frequency = np.asarray(self.frequency, dtype=float)
        self.current = np.asarray(self.current, dtype=float).reshape(self.peak.size, self.frequency.size)
        if self.peak.size < 2 or self.peak[0] != 0 or np.any(np.diff(self.peak) <= 0):
            raise ModelError("envelope peaks must start at 0 and rise")
        if np.any(self.frequency <= 0) or np.any(np.diff(self.frequency) <= 0):
            raise ModelError("envelope frequencies must be positive and rising")
        if not np.all(np.isfinite(self.current)) or np.any(self.current <= 0):
            raise ModelError("envelope currents must be positive")

    def at(self, peak, frequency):
        """Linear in peak, with the last two peaks extended, and linear in log frequency."""
        peak = np.atleast_1d(np.asarray(peak, dtype=float))
        frequency = np.broadcast_to(np.asarray(frequency, dtype=float), peak.shape)
        at = np.log(np.clip(frequency, self.frequency[0], self.frequency[-1]))
        columns = np.array([np.interp(at, np.log(self.frequency), row) for row in self.current])
        result = np.empty(peak.shape)
        for index, (value, column) in enumerate(zip(peak, columns.T)):
            if value <= self.peak[-1]:
                result[index] = np.interp(value, self.peak, column)
            else:
                slope = (column[-1] - column[-2]) / (self.peak[-1] - self.peak[-2])
                result[index] = column[-1] + slope * (value - self.peak[-1])
        return result

    def to_dict(self):
        return {"peak": self.peak.tolist(), "frequency": self.frequency.tolist(), "current": self.current.tolist()}


@dataclass
class Curve:
    """A real figure at a few bias currents, interpolated in log bias."""

    bias: np.ndarray
    values: np.ndarray

    def __post_init__(self):
        self.bias = np.atleast_1d(np.asarray(self.bias, dtype=float))
        self.values = np.atleast_1d(np.asarray(self.values, dtype=float))
        if self.bias.size != self.values.size or np.any(self.bias <= 0) or np.any(np.diff(self.bias) <= 0):
            raise ModelError("curve biases must be positive, rising and one for each value")

    def at(self, bias):
        return float(np.interp(np.log(bias), np.log(self.bias), self.values))

    def to_dict(self):
        return {"bias": self.bias.tolist(), "values": self.values.tolist()}


# PARAMETERS
@dataclass
class Parameters:
    """Figures of the blocks at one corner. Currents in A, capacitances in F, frequencies in Hz.

    gm tables hold each transconductance per ampere of the core's bias line ibn (gm1 from OTA1's
    x+, gm2 from OTA2's x-, g1 from gm_q's x- and gq from its x+ copy), tail the tail current per
    ampere of ibn. Admittance tables (S) are the follower z outputs, the inputs of OTA1, OTA2 and
    gm_q, the current that each draws from vref at its inn for a volt at its inp (cross) and gm_q's
    x- output, and impedance tables each follower's input impedance with its load times ibn (V).
    vref is the DAC's output impedance (Ohm) and c_vref the wiring on it in the core, none for an
    ideal vref, and vcm the impedance through which the source resistance returns. servo_vref is the current into the rectifier for a volt on the servo's vref pin. Noise tables are one-sided densities: the output currents of the
    followers at z, of OTA1's x+, OTA2's x- and gm_q's two outputs (A^2/Hz), vref and vcm
    (V^2/Hz), the servo and rectifier as the current into the rectifier with the servo's loop
    closed (A^2/Hz) and gmq_correlation, the real correlation coefficient of gm_q's two outputs.
    """

    corner: str
    temperature: float
    dac_units: list
    dac_leakage: float
    c1: float
    c2: float
    c_lead: float
    c_couple: float
    c_vref: float
    source_resistance: float
    gm: dict
    tail: dict
    alpha: dict
    impedance: dict
    admittance: dict
    noise: dict = field(default_factory=dict)
    vref: Table = None
    vcm: Table = None
    servo: Table = None
    rectifier_share: Table = None
    servo_vref: Table = None
    envelope: Envelope = None
    class_a: float = math.inf

    def save(self, path):
        data = {
            "corner": self.corner, "temperature": self.temperature,
            "dac_units": list(self.dac_units), "dac_leakage": self.dac_leakage,
            "c1": self.c1, "c2": self.c2, "c_lead": self.c_lead, "c_couple": self.c_couple, "c_vref": self.c_vref,
            "source_resistance": self.source_resistance,
            "gm": {name: table.to_dict() for name, table in self.gm.items()},
            "tail": {name: curve.to_dict() for name, curve in self.tail.items()},
            "alpha": {name: table.to_dict() for name, table in self.alpha.items()},
            "impedance": {name: table.to_dict() for name, table in self.impedance.items()},
            "admittance": {name: table.to_dict() for name, table in self.admittance.items()},
            "noise": {name: table.to_dict() for name, table in self.noise.items()},
            "vref": None if self.vref is None else self.vref.to_dict(),
            "vcm": None if self.vcm is None else self.vcm.to_dict(),
            "servo": None if self.servo is None else self.servo.to_dict(),
            "rectifier_share": None if self.rectifier_share is None else self.rectifier_share.to_dict(),
            "servo_vref": None if self.servo_vref is None else self.servo_vref.to_dict(),
            "envelope": None if self.envelope is None else self.envelope.to_dict(),
            "class_a": None if math.isinf(self.class_a) else self.class_a,
        }
        Path(path).write_text(json.dumps(data, indent=1) + "\n")


GM_NAMES = ("gm1", "gm2", "g1", "gq")
ALPHA_NAMES = ("follower1", "follower2")
ADMITTANCE_NAMES = ("follower1", "follower2", "ota1_input", "ota2_input", "gmq_input", "gmq_output",
                    "ota1_cross", "ota2_cross", "gmq_cross")
TAIL_NAMES = ("ota", "gmq")


def load(path):
    """Parameters from a JSON file written by the model bench."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such parameter file")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ModelError(f"{path}: not JSON ({error})") from None
    try:
        return from_dict(data)
    except (KeyError, TypeError, ValueError) as error:
        raise ModelError(f"{path}: garbled parameters ({type(error).__name__}: {error})") from None
    except ModelError as error:
        raise ModelError(f"{path}: {error}") from None


def from_dict(data):
    for group, names in (("gm", GM_NAMES), ("alpha", ALPHA_NAMES), ("impedance", ALPHA_NAMES),
                         ("admittance", ADMITTANCE_NAMES), ("tail", TAIL_NAMES)):
        missing = [name for name in names if name not in data[group]]
        if missing:
            raise ModelError(f"no {group} figures for {', '.join(missing)}")
    parameters = Parameters(
        corner=str(data["corner"]),
        temperature=float(data["temperature"]),
        dac_units=[float(value) for value in data["dac_units"]],
        dac_leakage=float(data["dac_leakage"]),
        c1=float(data["c1"]), c2=float(data["c2"]),
        c_lead=float(data["c_lead"]), c_couple=float(data["c_couple"]), c_vref=float(data["c_vref"]),
        source_resistance=float(data["source_resistance"]),
        gm={name: Table.from_dict(value) for name, value in data["gm"].items()},
        tail={name: Curve(**value) for name, value in data["tail"].items()},
        alpha={name: Table.from_dict(value) for name, value in data["alpha"].items()},
        impedance={name: Table.from_dict(value) for name, value in data["impedance"].items()},
        admittance={name: Table.from_dict(value) for name, value in data["admittance"].items()},
        noise={name: Table.from_dict(value) for name, value in data.get("noise", {}).items()},
        vref=optional_table(data, "vref"),
        vcm=optional_table(data, "vcm"),
        servo=optional_table(data, "servo"),
        rectifier_share=optional_table(data, "rectifier_share"),
        servo_vref=optional_table(data, "servo_vref"),
        envelope=None if data.get("envelope") is None else Envelope(**data["envelope"]),
        class_a=math.inf if data.get("class_a") is None else float(data["class_a"]),
    )
    check(parameters)
    return parameters


def optional_table(data, name):
    return None if data.get(name) is None else Table.from_dict(data[name])


def check(parameters):
    if len(parameters.dac_units) != 5 or min(parameters.dac_units) <= 0:
        raise ModelError("the DAC needs five positive unit currents, bit 0 first")
    for name in ("c1", "c2"):
        if not getattr(parameters, name) > 0:
            raise ModelError(f"{name} must be positive")
    for name in ("c_lead", "c_couple", "c_vref", "dac_leakage"):
        if not getattr(parameters, name) >= 0:
            raise ModelError(f"{name} must not be negative")
    if not parameters.source_resistance > 0:
        raise ModelError("the source resistance must be positive")


# BIAS
def bias_current(parameters, code):
    """The DAC's ibias at a code: the units of every set bit and the leakage of the units off."""
    if not 1 <= int(code) <= 31 or int(code) != code:
        raise ModelError(f"code {code} is not an integer from 1 to 31")
    code = int(code)
    on = sum(2 ** bit * unit for bit, unit in enumerate(parameters.dac_units) if code >> bit & 1)
    return on + (31 - code) * parameters.dac_leakage


def transconductance(parameters, name, code, frequency):
    """gm of one transconductor output at a code, complex with its mirror lag (S)."""
    current = bias_current(parameters, code)
    return parameters.gm[name].at(current, frequency, scaled=True) * current


def tracking(parameters, follower, code, frequency):
    """alpha of follower1 or follower2 with its real load.

    Every follower current is a copy of ibn, so the table measured at bias I_k is taken at
    f I_k / I(code) and the two nearest codes are blended in log current. At the codes that
    were measured this is the measurement itself.
    """
    return parameters.alpha[follower].at(bias_current(parameters, code), frequency, scaled=True)


def input_impedance(parameters, follower, code, frequency):
    """Input impedance of a follower with its load, scaled with the bias as alpha is (Ohm)."""
    current = bias_current(parameters, code)
    return parameters.impedance[follower].at(current, frequency, scaled=True) / current


def admittance(parameters, name, code, frequency):
    return parameters.admittance[name].at(bias_current(parameters, code), frequency)


def linear_range(parameters, pair, code):
    """tail / gm of a pair, the voltage of its tanh (2 n U_T in weak inversion)."""
    current = bias_current(parameters, code)
    output = "gm1" if pair == "ota" else "g1"
    gm = abs(parameters.gm[output].at(current, parameters.gm[output].frequency[0]))
    return parameters.tail[pair].at(current) / gm


def servo_corner(parameters, code):
    """f_s, the servo's corner: its loop gain at the table's lowest frequency times that frequency."""
    if parameters.servo is None:
        return 0.0
    lowest = parameters.servo.frequency[:1]
    return float(abs(parameters.servo.at(bias_current(parameters, code), lowest)[0]) * lowest[0])


def loop_gain(parameters, code, frequency, tone=False):
    """The servo's loop gain T = f_s S(f) / (j f) at a code, none without a servo.

    The sense lag S comes from mirrors that idle at a few pA at the null. A tone well above that
    drives them hard and their lag goes, so for a tone T is the integrator f_s / (j f) alone.
    """
    frequency = np.asarray(frequency, dtype=float)
    if parameters.servo is None:
        return np.zeros(frequency.shape, dtype=complex)
    if tone:
        return servo_corner(parameters, code) / (1j * frequency)
    return parameters.servo.at(bias_current(parameters, code), frequency)


def vref_impedance(parameters, code, frequency):
    """Output impedance of the DAC's vref with the core's sinks on it (Ohm)."""
    return parameters.vref.at(bias_current(parameters, code), frequency)


def servo_vref(parameters, code, frequency):
    """Current into the rectifier for 1 V on vref at the servo's output pair, loop closed (S)."""
    frequency = np.asarray(frequency, dtype=float)
    if parameters.servo_vref is None:
        return np.zeros(frequency.shape, dtype=complex)
    return parameters.servo_vref.at(bias_current(parameters, code), frequency)


def rectifier_share(parameters, code, frequency):
    """Share of a current into bp that enters the rectifier, all of it without a figure."""
    frequency = np.asarray(frequency, dtype=float)
    if parameters.rectifier_share is None:
        return np.ones(frequency.shape, dtype=complex)
    return parameters.rectifier_share.at(bias_current(parameters, code), frequency)


# SMALL SIGNAL
NODES = ("z1", "z2", "vref")


@dataclass
class Nodes:
    """The node equations Y v = i of z1, z2 and vref at each frequency, and what reaches bp.

    Rows sum the currents leaving z1, z2 and vref. vref is the DAC's output, loaded by the inn
    gates of the three pairs, so a pair's inp swing pulls on it through its tail node.
    """

    frequency: np.ndarray
    gm1: np.ndarray
    gm2: np.ndarray
    g1: np.ndarray
    gq: np.ndarray
    alpha1: np.ndarray
    alpha2: np.ndarray
    lead: np.ndarray
    matrix: np.ndarray
    servo: np.ndarray
    share: np.ndarray
    servo_vref: np.ndarray

    @property
    def determinant(self):
        """D, the determinant with vref eliminated (S^2)."""
        return np.linalg.det(self.matrix) / self.matrix[:, 2, 2]

    def solve(self, currents):
        """Node voltages for currents into z1, z2 and vref (arrays over frequency)."""
        rhs = np.stack(np.broadcast_arrays(*currents), axis=-1).astype(complex)
        return np.linalg.solve(self.matrix, rhs[..., None])[..., 0].T

    def into_rectifier(self, voltages):
        v1, _, vr = voltages
        return self.share / (1 + self.servo) * self.gq * (v1 - vr) + self.servo_vref * vr


def nodes(parameters, code, frequency, tone=False):
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    s = 2j * np.pi * frequency
    p = parameters
    gm1 = transconductance(p, "gm1", code, frequency)
    gm2 = transconductance(p, "gm2", code, frequency)
    g1 = transconductance(p, "g1", code, frequency)
    gq = transconductance(p, "gq", code, frequency)
    alpha1 = tracking(p, "follower1", code, frequency)
    alpha2 = tracking(p, "follower2", code, frequency)
    lead = s * p.c_lead * input_impedance(p, "follower2", code, frequency)

    def y(*names):
        return sum(admittance(p, name, code, frequency) for name in names)

    y1 = y("follower1", "ota1_input", "gmq_input", "gmq_output") + s * (p.c1 + p.c_couple)
    y2 = y("follower2", "ota2_input") + s * (p.c2 + p.c_couple)
    cross1, cross2 = y("ota1_cross", "gmq_cross"), y("ota2_cross")
    matrix = np.zeros((frequency.size, 3, 3), dtype=complex)
    matrix[:, 0] = np.array([y1 + g1 + s * p.c_lead - lead * (gm1 + s * p.c_lead),
                             alpha1 * gm2 - s * p.c_couple,
                             -alpha1 * gm2 - g1 + lead * gm1 + cross1]).T
    matrix[:, 1] = np.array([-(alpha2 * (gm1 + s * p.c_lead) + s * p.c_couple),
                             y2 + 0 * s,
                             alpha2 * gm1 + cross2]).T
    if p.vref is None:
        matrix[:, 2, 2] = 1.0
    else:
        matrix[:, 2] = np.array([cross1, cross2, 1 / vref_impedance(p, code, frequency) + s * p.c_vref
                                 + y("ota1_input", "ota2_input", "gmq_input")]).T
    return Nodes(
        frequency=frequency, gm1=gm1, gm2=gm2, g1=g1, gq=gq, alpha1=alpha1, alpha2=alpha2, lead=lead,
        matrix=matrix, servo=loop_gain(p, code, frequency, tone), share=rectifier_share(p, code, frequency),
        servo_vref=servo_vref(p, code, frequency),
    )


def characteristic(parameters, code, frequency):
    """D(j 2 pi f), the determinant of the node equations with vref eliminated (S^2)."""
    return nodes(parameters, code, frequency).determinant


def transfers(parameters, code, frequency, tone=False):
    """Current into the rectifier for a unit current injected at each node, servo included.

    A current into f2 also lifts f2 by Z2 times it, which adds s Cff Z2 of it to z1.
    """
    n = nodes(parameters, code, frequency, tone)
    zero = np.zeros(n.frequency.size)
    injections = {
        "f1": (n.alpha1, zero, zero),
        "z1": (1 + zero, zero, zero),
        "f2": (n.lead, n.alpha2, zero),
        "z2": (zero, 1 + zero, zero),
        "vref": (zero, zero, 1 + zero),
    }
    result = {node: n.into_rectifier(n.solve(currents)) for node, currents in injections.items()}
    result["bp"] = n.share / (1 + n.servo)
    return result, n


def response(parameters, code, frequency, tone=False):
    """Band-pass current into the rectifier for a unit input current (complex), small signal or for a tone."""
    return transfers(parameters, code, frequency, tone)[0]["f1"]


def sweep(code, points=2001):
    """Frequencies around f0 = code x 250 Hz, wide enough for both -3 dB points."""
    nominal = CODE_STEP * code
    return np.geomspace(nominal / 4, nominal * 4, points)


def f0_q(parameters, code):
    """f0, Q and peak gain (dB) of the predicted response, read as the transistor benches read theirs."""
    frequency = sweep(code)
    return measure.bandpass(frequency, response(parameters, code, frequency))


# NOISE
def noise_density(parameters, code, frequency):
    """One-sided density of the current into the rectifier (A^2/Hz), total and by source.

    Each block's density is injected where its current flows in the channel and carried by the
    node transfers. gm_q's two outputs are correlated through its pair. The DAC's vref noise is
    its open-circuit voltage over its impedance, a current into vref, which reaches every
    transconductor and the servo at once. The servo's density is already the current into the
    rectifier with the servo's loop closed, and holds the rectifier's input follower too, whose
    noise voltage drives bp's capacitance.
    """
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    p = parameters
    current = bias_current(p, code)
    transfer, n = transfers(p, code, frequency)
    noise = p.noise

    def density(name):
        if name not in noise:
            raise ModelError(f"no noise density for {name}")
        return noise[name].at(current, frequency)

    kelvin = 273.15 + p.temperature
    branch = p.source_resistance + (0 if p.vcm is None else p.vcm.at(current, frequency))
    source = (4 * BOLTZMANN * kelvin * p.source_resistance + density("vcm")) / np.abs(branch) ** 2
    parts = {
        "source": np.abs(transfer["f1"]) ** 2 * source,
        "ota2": np.abs(transfer["f1"]) ** 2 * density("ota2_xn"),
        "follower1": np.abs(transfer["z1"]) ** 2 * density("follower1"),
        "ota1": np.abs(transfer["f2"]) ** 2 * density("ota1_xp"),
        "follower2": np.abs(transfer["z2"]) ** 2 * density("follower2"),
        "servo": density("servo"),
    }
    copy, own = density("gmq_xp"), density("gmq_xn")
    cross = density("gmq_correlation") * np.sqrt(copy * own)
    parts["gm_q"] = (np.abs(transfer["bp"]) ** 2 * copy + np.abs(transfer["z1"]) ** 2 * own
                     + 2 * np.real(transfer["bp"] * np.conj(transfer["z1"])) * cross)
    if p.vref is not None:
        parts["vref"] = np.abs(transfer["vref"] / vref_impedance(p, code, frequency)) ** 2 * density("vref")
    parts["total"] = sum(parts.values())
    return parts


def dynamic_range(parameters, code):
    """A 1 nA peak over the band's output noise referred to the input by the peak gain (dB)."""
    band = np.geomspace(*NOISE_BAND, 801)
    rms = measure.noise_rms(band, np.sqrt(noise_density(parameters, code, band)["total"]), *NOISE_BAND)
    wide = np.union1d(np.geomspace(50, NOISE_BAND[1], 801), sweep(code))
    peak_gain = float(np.max(np.abs(response(parameters, code, wide))))
    return measure.dynamic_range_db(FULL_SCALE, rms, peak_gain)


# ENVELOPE
def envelope(parameters, code, peak, frequency):
    """Mean envelope current for an input tone of a peak and frequency, pedestal included."""
    if parameters.envelope is None:
        raise ModelError("no rectifier envelope in the parameters")
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    band_pass = np.abs(response(parameters, code, frequency, tone=True)) * peak
    return parameters.envelope.at(band_pass, frequency)


# LARGE SIGNAL
HARMONICS = (3, 5, 7)
PHASES = 512


def tanh_harmonics(drive):
    """Cosine coefficients of tanh(drive cos theta) at the odd harmonics, with the fundamental first."""
    theta = 2 * np.pi * np.arange(PHASES) / PHASES
    wave = np.tanh(drive * np.cos(theta))
    return {k: 2 * np.mean(wave * np.cos(k * theta)) for k in (1,) + HARMONICS}


def thd(parameters, code, peak):
    """THD (dB) of the current into the rectifier for an input peak at the predicted f0.

    Each pair gives tail tanh(v / V_L). Its odd harmonics are injected at its output node and
    carried to bp at their own frequency, on top of the linear fundamental. The rectifier's
    front end then clips the current into it at its class-A sink. Compression of the
    fundamental, the crossover of the rectifier and the followers' own class-A limits are left
    out.
    """
    p = parameters
    f0 = f0_q(p, code)[0]
    fundamental, n = transfers(p, code, [f0], tone=True)
    v1, v2, vr = (peak * value[0] for value in n.solve((n.alpha1, 0 * n.alpha1, 0 * n.alpha1)))
    pairs = (  # output, its node, sign of its current, input voltage, pair
        ("gq", "bp", 1, v1 - vr, "gmq"), ("g1", "z1", -1, v1 - vr, "gmq"),
        ("gm1", "f2", 1, v1 - vr, "ota"), ("gm2", "f1", -1, v2 - vr, "ota"),
    )
    phasors = {1: peak * fundamental["f1"][0]}
    for k in HARMONICS:
        transfer = transfers(p, code, [k * f0], tone=True)[0]
        total = 0j
        for output, node, sign, voltage, pair in pairs:
            scale = linear_range(p, pair, code)
            coefficient = tanh_harmonics(abs(voltage) / scale)[k]
            gm = transconductance(p, output, code, [k * f0])[0]
            total += transfer[node][0] * sign * gm * scale * coefficient * np.exp(1j * k * np.angle(voltage))
        phasors[k] = total
    theta = 2 * np.pi * np.arange(PHASES) / PHASES
    wave = sum(np.real(value * np.exp(1j * k * theta)) for k, value in phasors.items())
    wave = np.minimum(wave, p.class_a)
    spectrum = np.fft.rfft(wave) * 2 / PHASES
    amplitudes = np.abs(spectrum[1:11])
    return 10 * np.log10(np.sum(amplitudes[1:] ** 2) / amplitudes[0] ** 2)


def full_scale(parameters, code, peaks=None):
    """Input peak at f0 for -30 dB THD of the current into the rectifier (A)."""
    peaks = np.geomspace(0.02e-9, 20e-9, 61) if peaks is None else peaks
    points = [(peak, thd(parameters, code, peak)) for peak in peaks]
    return measure.rising_crossing(points, THD_LIMIT_DB)
