"""Verilog-A mixer model: parameters from block runs, gain against the transistors, IIP3 and P1dB."""

import math
import re
import subprocess
from pathlib import Path

import numpy as np

from .common import (IF_HZ, LO_HZ, RF_HZ, ROOT, main_guard, report, run_folder, signoff_netlist,
                     supply, write_spiceinit)
from . import convert
from .waveform import MeasurementError, read_wrdata, tone

MODEL_OSDI = ROOT / "build/model/mixer.osdi"

SOURCE_OHM = 100.0
TEST_DBM = -30.0
# At -20 dBm a tone the IF peaks near 0.6 V, where the clamp starts to conduct, and the IM3
# slope from -30 dBm read 3.2 at tt. The intercept comes from lower levels, and -20 dBm is
# reported beside it.
TWO_TONE_DBM = (-35.0, -25.0)
REPORT_DBM = -20.0
SECOND_TONE_HZ = RF_HZ + 1e6
SLOPE_LIMITS = (2.7, 3.3)
# -140 dBc, far below any IM3 the levels give and far above double-precision noise
IM3_FLOOR = 1e-7
COMPRESSION_DBM = np.arange(-24.0, 6.1, 1.0)

# The transistor conversion starts from its operating point. Its IF had settled to 1e-5 dB
# 25 ns later at tt.
CONVERT_STOP = 100e-9
CONVERT_WINDOW = (50e-9, 100e-9)
TWO_TONE_WINDOW = (20e-9, 1020e-9)

# fits
PAIR_FIT_V = 0.1
CLAMP_EXPONENTIAL_A = (1e-9, 1e-5)
CLAMP_RESISTIVE_A = (5e-4, 1e-2)
# first correction of the held IF level, with the load's drawn value, then a secant step
LOAD_GUESS_OHM = 540.0

RESULT = re.compile(r"^(\w+)\s*=\s*(\S+?)(?:,(\S+))?\s*$", re.MULTILINE)
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)


# parsing

def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise MeasurementError(f"not a SPICE number: {text!r}")
    value = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return value * SUFFIX.get(suffix, 1.0)


def parse_results(text, names):
    """`name = value` or `name = re,im` lines printed by ngspice, as floats or complex numbers."""
    found = {}
    for name, first, second in RESULT.findall(text):
        if name not in names:
            continue
        try:
            found[name] = complex(float(first), float(second)) if second else float(first)
        except ValueError as error:
            raise MeasurementError(f"{name}: unreadable value {first},{second}") from error
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"the run printed no {missing[0]}")
    return found


def net_capacitance(netlist_text, cell, net, partner):
    """Capacitance on `net` inside subcircuit `cell`, counting the capacitor to `partner` twice.

    `partner` is the net that carries the opposite signal, so in differential mode its
    capacitor sees twice the voltage.
    """
    inside = False
    seen = False
    total = 0.0
    for line in netlist_text.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or keyword.startswith("*"):
            continue
        nodes = [word.lower() for word in words[1:3]]
        if net in [word.lower() for word in words[1:]]:
            seen = True
        if keyword.startswith("c") and net in nodes:
            if len(words) < 4:
                raise MeasurementError(f"capacitor line without a value: {line!r}")
            value = spice_number(words[3])
            total += 2 * value if partner in nodes else value
    if not seen:
        raise MeasurementError(f"no net {net} in subcircuit {cell}")
    return total


# block figures

def npn_instances(netlist_text, cell):
    """Names of the npn13G2 instances inside subcircuit `cell`."""
    inside = False
    names = []
    for line in netlist_text.splitlines():
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0].startswith("x") and "npn13g2" in [word for word in words if "=" not in word][1:]:
            names.append(words[0])
    if not names:
        raise MeasurementError(f"no npn13G2 in subcircuit {cell}")
    return names


def input_network(z_in, transfer, frequency):
    """One side's series resistance and coupling capacitance, and its shunt resistance and capacitance.

    z_in is the differential input impedance at the pins and transfer the differential
    base voltage over the pin voltage, both at `frequency`.
    """
    if abs(transfer) <= 0 or abs(transfer) > 2 or z_in.real <= 0:
        raise MeasurementError(f"input network out of range: zin {z_in}, transfer {transfer}")
    omega = 2 * math.pi * frequency
    series = z_in * (1 - transfer) / 2
    shunt = 1 / (z_in * transfer / 2)
    if series.imag >= 0 or shunt.real <= 0:
        raise MeasurementError(f"input network is not a coupling capacitor and a termination: {series}, {1 / shunt}")
    return {"r_series": max(series.real, 1e-3), "c_couple": -1 / (omega * series.imag),
            "r_term": 1 / shunt.real, "c_term": max(shunt.imag / omega, 0.0)}


def pair_fit(v_diff, i_diff):
    """Tail current, emitter resistance and junction voltage of the degenerated pair.

    The pair is fitted as V_d = u + R I_T tanh(u / 2 V_J), I_d = I_T tanh(u / 2 V_J), whose
    expansion I_d = G_m V_d - c_3 V_d^3 has G_m = I_T / k and c_3 = 2 V_J I_T / 3 k^4 with
    k = 2 V_J + R I_T. G_m and c_3 come from a polynomial over the middle of the sweep and
    I_T from the saturated ends.
    """
    v_diff, i_diff = np.asarray(v_diff, float), np.asarray(i_diff, float)
    if v_diff.size < 20 or not np.all(np.isfinite(i_diff)):
        raise MeasurementError("pair sweep too short or not finite")
    i_tail = min(np.abs(i_diff[v_diff <= v_diff.min() / 2]).max(), np.abs(i_diff[v_diff >= v_diff.max() / 2]).max())
    middle = np.abs(v_diff) <= PAIR_FIT_V
    if middle.sum() < 10:
        raise MeasurementError("too few pair points near balance")
    powers = np.column_stack([v_diff[middle] ** k for k in range(8)])
    coefficients = np.linalg.lstsq(powers, i_diff[middle], rcond=None)[0]
    gm, c3 = coefficients[1], -coefficients[3]
    if gm <= 0 or c3 <= 0:
        raise MeasurementError(f"pair sweep gives gm {gm:g} and c3 {c3:g}")
    k = i_tail / gm
    v_junction = 1.5 * k ** 4 * c3 / i_tail
    r_emitter = (k - 2 * v_junction) / i_tail
    # an edge of the sweep that never saturated shows as a wrong junction voltage
    if not 0.015 < v_junction < 0.05 or r_emitter < 0:
        raise MeasurementError(f"pair fit failed: V_J {v_junction:g} V, R {r_emitter:g} ohm")
    return {"i_tail": i_tail, "r_emitter": r_emitter, "v_junction": v_junction, "gm": gm, "c3": c3}


def clamp_fit(voltage, current, thermal_voltage):
    """Saturation current, ideality and series resistance of the clamp, from both polarities."""
    voltage, current = np.asarray(voltage, float), np.asarray(current, float)
    magnitude, across = np.abs(current), np.abs(voltage)
    low, high = CLAMP_EXPONENTIAL_A
    exponential = (magnitude > low) & (magnitude < high)
    if exponential.sum() < 4:
        raise MeasurementError("too few clamp points in its exponential range")
    slope, intercept = np.polyfit(across[exponential], np.log(magnitude[exponential]), 1)
    if slope <= 0:
        raise MeasurementError("clamp current does not rise with voltage")
    ideality = 1 / (slope * thermal_voltage)
    saturation = math.exp(intercept)
    low, high = CLAMP_RESISTIVE_A
    resistive = (magnitude > low) & (magnitude < high)
    if resistive.sum() < 2:
        raise MeasurementError("too few clamp points in its resistive range")
    junction = ideality * thermal_voltage * np.log(magnitude[resistive] / saturation + 1)
    series = float(np.median((across[resistive] - junction) / magnitude[resistive]))
    if not 0.5 < ideality < 2.5 or series <= 0:
        raise MeasurementError(f"clamp fit failed: n {ideality:g}, Rs {series:g} ohm")
    return {"clamp_is": saturation, "clamp_n": ideality, "clamp_rs": series}


def if_load(z_diff, frequency):
    """One side's resistance and capacitance from the differential IF impedance."""
    if z_diff.real <= 0:
        raise MeasurementError(f"IF impedance {z_diff} has no positive real part")
    admittance = 2 / z_diff
    return {"r_out": 1 / admittance.real, "c_out": max(admittance.imag / (2 * math.pi * frequency), 0.0)}


def zero_crossing(x, y):
    """x where y first changes sign, by linear interpolation."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    signs = np.sign(y)
    change = np.nonzero(signs[:-1] * signs[1:] <= 0)[0]
    if change.size == 0:
        raise MeasurementError("the sweep never crosses zero")
    index = change[0]
    if y[index + 1] == y[index]:
        return float(x[index])
    return float(x[index] - y[index] * (x[index + 1] - x[index]) / (y[index + 1] - y[index]))


# figures of the runs

def emf_of(dbm):
    return math.sqrt(8 * SOURCE_OHM * 1e-3 * 10 ** (dbm / 10))


def intercept(levels_dbm, fundamental_db, im3_db):
    """Input intercept and IM3 slope from two tone levels, output levels in dB.

    The lines through the two fundamental points and the two IM3 points are extended to
    where they meet.
    """
    (low, high), (f_low, f_high), (i_low, i_high) = levels_dbm, fundamental_db, im3_db
    if high - low < 5:
        raise MeasurementError("the two tone levels must lie at least 5 dB apart")
    fundamental_slope = (f_high - f_low) / (high - low)
    im3_slope = (i_high - i_low) / (high - low)
    if not SLOPE_LIMITS[0] <= im3_slope <= SLOPE_LIMITS[1]:
        raise MeasurementError(f"IM3 slope {im3_slope:.3f} is outside {SLOPE_LIMITS}: the levels are too high or IM3 is lost")
    return low + (f_low - i_low) / (im3_slope - fundamental_slope), im3_slope


def compression_point(levels_dbm, gains_db):
    """Input level where the gain has fallen 1 dB below its value at the lowest level."""
    levels, gains = np.asarray(levels_dbm, float), np.asarray(gains_db, float)
    if levels.size < 3 or np.any(np.diff(levels) <= 0):
        raise MeasurementError("compression needs at least three rising levels")
    drop = gains[0] - gains
    past = np.nonzero(drop >= 1.0)[0]
    if past.size == 0:
        raise MeasurementError(f"gain fell only {drop.max():.2f} dB up to {levels[-1]:g} dBm")
    index = past[0]
    return float(levels[index - 1] + (1.0 - drop[index - 1]) * (levels[index] - levels[index - 1])
                 / (drop[index] - drop[index - 1]))


def gain_error(model_db, transistor_db):
    return abs(model_db - transistor_db)


def conversion_gain(record, window):
    """IF over RF pin amplitude in dB, as the convert bench measures it, and never from a missing IF tone."""
    start, stop = window
    gain_db, if_amplitude = convert.conversion_gain(record, start, stop - start)
    if if_amplitude <= 0:
        raise MeasurementError("no tone at the IF")
    return gain_db


def two_tone_levels(record, window):
    """Fundamental and the larger IM3 product at the IF, in dB of a volt."""
    start, stop = window
    time, value = record["time"], record["vif"]
    fundamentals = [tone(time, value, f, start, stop)[0] for f in (IF_HZ, IF_HZ + 1e6)]
    products = [tone(time, value, f, start, stop)[0] for f in (IF_HZ - 1e6, IF_HZ + 2e6)]
    if min(fundamentals) < max(fundamentals) / 2 or max(products) < IM3_FLOOR * min(fundamentals):
        raise MeasurementError("two-tone record holds no tone or no IM3 above its numerical floor")
    return 20 * math.log10(min(fundamentals)), 20 * math.log10(max(products))


# decks

BIAS = """\
vdda vdda 0 {vdd}
ven en 0 {vdd}
ven_b en_b 0 0
xbias en en_b en en_b en en_b bias_tail bias_cml bias_ef bias_rfb bias_lob bias_dac bias_bleed bias_cmp
+ mirror_gate mirror_cascode vdda 0 ptat_bias
"""

# the bias outputs that no block here takes, into their consumers' reference devices
IDLE_OUTPUTS = {
    "bias_dac": "xm_dac bias_dac bias_dac 0 0 sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u",
    "bias_bleed": "xm_bleed bias_bleed bias_bleed 0 0 sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u",
    "bias_cmp": "xm_cmp bias_cmp bias_cmp 0 0 sg13_hv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u",
}

CORE = """\
xrf rf_p rf_n rfb_p rfb_n bias_rfb en vdda 0 rf_input
xlo lo_p lo_n lob_p lob_n bias_cml bias_ef bias_lob vdda 0 lo_buffer
xcore rfb_p rfb_n lob_p lob_n if_p if_n bias_tail vdda 0 gilbert_core
cw_rfb_p rfb_p 0 15f
cw_rfb_n rfb_n 0 15f
cw_lob_p lob_p 0 20f
cw_lob_n lob_n 0 20f
cw_tail bias_tail 0 20f
"""

IF_LOAD = """\
cl_p if_p 0 1p
cl_n if_n 0 1p
rl_d if_p if_n 10k
cw_if_p if_p 0 40f
cw_if_n if_n 0 40f
cw_if_pn if_p if_n 5f
"""

LO_DRIVE = """\
vlo_p lo_s_p 0 sin(0 0.447 2.42g)
vlo_n lo_s_n 0 sin(0 -0.447 2.42g)
rlo_p lo_s_p lo_p 50
rlo_n lo_s_n lo_n 50
"""


def head(title, header, netlist, idle):
    lines = [title, f".include {header}", f".include {netlist}", BIAS]
    lines += [IDLE_OUTPUTS[name] for name in idle]
    return "\n".join(lines) + "\n"


def freeze(devices):
    """Hold each core npn13G2 at the temperature of the operating point, without self-heating.

    The junctions cannot follow a 2.44 GHz signal, but a DC sweep heats the conducting side
    and reads G_m 2.6 % high at tt.
    """
    lines = []
    for device in devices:
        lines += [f"let rise_{device} = v(xcore.{device}.t)",
                  f"altermod xcore.{device}:npn13g2_nx_vbic rth = 1e-3",
                  f"alter q.xcore.{device}.qnpn13g2 dtemp = $&rise_{device}"]
    return "\n".join(lines)


def pair_deck(header, netlist, devices):
    """Input network, pair sweep, IF impedance and clamp, with the LO input held static."""
    return head("model blocks: input network, RF pair, IF load and clamp at the LO held switched",
                header, netlist, IDLE_OUTPUTS) + CORE + f"""
* LO input held high, pins on ideal differential sources
rlo_p lo_p 0 50
rlo_n lo_n 0 50
vlo_static xlo.lo_in_p xlo.lo_in_n dc 0.3
vin_p rf_p 0 dc 0 ac 0.5
vin_n rf_n 0 dc 0 ac 0.5 180

* pair current pushed through the terminations, IF nodes held at DC only
ipair rfb_n rfb_p dc 0
lhold_p if_p hold_p 1
lhold_n if_n hold_n 1
vhold_p hold_p 0 dc {{vdd - 1.1}}
vhold_n hold_n 0 dc {{vdd - 1.1}}
iif if_n if_p dc 0 ac 0

* clamp on its own source at the IF level, which keeps its collectors off the substrate
vclamp_level clamp_n 0 dc {{vdd - 1.1}}
vclamp clamp_p clamp_n dc 0
xclamp clamp_p clamp_n 0 if_clamp

.options reltol=1e-6
.control
set num_threads=1
op
set first = "$&v(hold_p)"
let first_current = (i(vhold_p) + i(vhold_n)) / 2
set first_current = "$&first_current"
let level = v(hold_p) + first_current * {LOAD_GUESS_OHM}
set second = "$&level"
alter vhold_p dc = $second
alter vhold_n dc = $second
op
let conductance = ($first_current - (i(vhold_p) + i(vhold_n)) / 2) / ($second - $first)
let level = v(hold_p) + (i(vhold_p) + i(vhold_n)) / 2 / conductance
set third = "$&level"
alter vhold_p dc = $third
alter vhold_n dc = $third
op
let if_level = v(hold_p)
echo "if_level = $&if_level"
let hold_current = (i(vhold_p) + i(vhold_n)) / 2
echo "hold_current = $&hold_current"

ac lin 1 {RF_HZ:g} {RF_HZ:g}
let transfer = v(rfb_p, rfb_n) / v(rf_p, rf_n)
let zin = v(rf_p, rf_n) / (-i(vin_p))
print transfer zin

alter vin_p acmag = 0
alter vin_n acmag = 0
alter iif acmag = 1
ac lin 1 {IF_HZ:g} {IF_HZ:g}
let zif = v(if_p, if_n)
print zif

op
{freeze(devices)}
dc ipair -6m 6m 0.05m
let idiff = i(vhold_n) - i(vhold_p)
wrdata pair.dat v(rfb_p, rfb_n) idiff

dc vclamp -1.1 1.1 0.01
let iclamp = -i(vclamp)
wrdata clamp.dat iclamp
.endc
.end
"""


def offset_deck(header, netlist):
    """Comparator trip point and one DAC code at the IF, LO held static."""
    trims = "\n".join(f"vtrim{bit} trim{bit} 0 dc {{vdd}}\nvtrim{bit}_b trim{bit}_b 0 dc 0" if bit == 5 else
                      f"vtrim{bit} trim{bit} 0 dc 0\nvtrim{bit}_b trim{bit}_b 0 dc {{vdd}}" for bit in range(6))
    return head("model blocks: comparator trip point and DAC step", header, netlist, []) + CORE + f"""
rlo_p lo_p 0 50
rlo_n lo_n 0 50
rrf_p rf_p 0 50
rrf_n rf_n 0 50
vlo_static xlo.lo_in_p xlo.lo_in_n dc 0.3
{IF_LOAD}
* DAC at mid-scale, bleed off
{trims}
vbleed bleed 0 dc 0
xdac trim0 trim1 trim2 trim3 trim4 trim5 trim0_b trim1_b trim2_b trim3_b trim4_b trim5_b
+ bleed bias_dac bias_bleed if_p if_n vdda 0 offset_dac

* comparator inputs at the IF level, apart by vcmp; strobe low
vddl vddl 0 {{vddl}}
vstrobe strobe 0 dc 0
vcmp cmp_d 0 dc 0
bcmp_p in_p 0 v = (v(if_p) + v(if_n)) / 2 + v(cmp_d) / 2
bcmp_n in_n 0 v = (v(if_p) + v(if_n)) / 2 - v(cmp_d) / 2
xcmp in_p in_n strobe decision bias_cmp vdda vddl 0 comparator

.options reltol=1e-6
.control
set num_threads=1
op
let if_mid = v(if_p) - v(if_n)
set if_mid = "$&if_mid"
let high = v(trim0_b)
alter vtrim0 dc = $&high
alter vtrim0_b dc = 0
op
let dac_step = v(if_p) - v(if_n) - $if_mid
echo "dac_step = $&dac_step"
dc vcmp -20m 20m 0.1m
let preamp = v(xcmp.pre_p) - v(xcmp.pre_n)
wrdata comparator.dat preamp
.endc
.end
"""


def lo_deck(header, netlist):
    return head("model blocks: LO buffer into the quad bases", header, netlist, IDLE_OUTPUTS) + CORE + LO_DRIVE + f"""
rrf_p rf_p 0 50
rrf_n rf_n 0 50
.options method=gear reltol=1e-4
.control
set num_threads=1
save v(lob_p) v(lob_n)
tran 2p 20n 0 5p
wrdata lo.dat v(lob_p)-v(lob_n)
.endc
.end
"""


def transistor_deck(header, netlist):
    amplitude = emf_of(TEST_DBM) / 2
    return head("model comparison: extracted core with its RF input, LO buffer and bias", header, netlist,
                IDLE_OUTPUTS) + CORE + LO_DRIVE + IF_LOAD + f"""
xclamp if_p if_n 0 if_clamp
vrf_p rf_s_p 0 sin(0 {amplitude:.6g} {RF_HZ:g})
vrf_n rf_s_n 0 sin(0 {-amplitude:.6g} {RF_HZ:g})
rrf_p rf_s_p rf_p 50
rrf_n rf_s_n rf_n 50
* reltol at 1e-4 as in the core bench, where the default stalled the bias at the fast corner
.options method=gear reltol=1e-4
.control
set num_threads=1
save v(if_p) v(if_n) v(rf_p) v(rf_n)
tran 5p {CONVERT_STOP:g} 0 20p
wrdata transistor.dat v(if_p)-v(if_n) v(rf_p)-v(rf_n)
.endc
.end
"""


def model_card(parameters):
    names = ["r_series", "c_couple", "r_term", "c_term", "i_tail", "r_emitter", "v_junction", "c_quad",
             "r_out", "c_out", "v_common", "clamp_is", "clamp_n", "clamp_rs", "v_offset"]
    values = " ".join(f"{name}={parameters[name]:.9g}" for name in names)
    return f".model mixer umbramix_mixer {values}"


def model_deck(temperature, parameters, lo_amplitude):
    """Gain at the test level, the two-tone levels and a single-tone level sweep."""
    test = emf_of(TEST_DBM) / 2
    tones = [emf_of(level) / 2 for level in TWO_TONE_DBM]
    two_tone = []
    for index, amplitude in enumerate(tones + [emf_of(REPORT_DBM) / 2]):
        two_tone.append(f"""alter @vrf_p[sin] = [ 0 {amplitude:.6g} {RF_HZ:g} ]
alter @vrf_n[sin] = [ 0 {-amplitude:.6g} {RF_HZ:g} ]
alter @vrf2_p[sin] = [ 0 {amplitude:.6g} {SECOND_TONE_HZ:g} ]
alter @vrf2_n[sin] = [ 0 {-amplitude:.6g} {SECOND_TONE_HZ:g} ]
tran 5p {TWO_TONE_WINDOW[1]:g} 0 5p
wrdata two_tone{index}.dat v(if_p)-v(if_n)
destroy all""")
    two_tone = "\n".join(two_tone)
    sweep = "\n".join(f"""alter @vrf_p[sin] = [ 0 {emf_of(level) / 2:.6g} {RF_HZ:g} ]
alter @vrf_n[sin] = [ 0 {-emf_of(level) / 2:.6g} {RF_HZ:g} ]
tran 5p {CONVERT_STOP:g} 0 10p
wrdata level{index}.dat v(if_p)-v(if_n)
destroy all""" for index, level in enumerate(COMPRESSION_DBM))
    return f"""model: Verilog-A mixer between the 100 ohm source and the IF load
.temp {temperature}
vrf_p rf_s_p rf_t_p sin(0 {test:.6g} {RF_HZ:g})
vrf_n rf_s_n rf_t_n sin(0 {-test:.6g} {RF_HZ:g})
vrf2_p rf_t_p 0 sin(0 0 {SECOND_TONE_HZ:g})
vrf2_n rf_t_n 0 sin(0 0 {SECOND_TONE_HZ:g})
rrf_p rf_s_p rf_p 50
rrf_n rf_s_n rf_n 50
vlo lo_p 0 sin(0 {lo_amplitude:.6g} {LO_HZ:g})
nmixer rf_p rf_n lo_p 0 if_p if_n mixer
{model_card(parameters)}
{IF_LOAD}
.options reltol=1e-6 abstol=1e-15 vntol=1e-9
.control
set num_threads=1
save v(if_p) v(if_n) v(rf_p) v(rf_n)

* test level, as the transistor run
tran 5p {CONVERT_STOP:g} 0 20p
wrdata gain.dat v(if_p)-v(if_n) v(rf_p)-v(rf_n)
destroy all

* two tones
{two_tone}

* single tone, rising
alter @vrf2_p[sin] = [ 0 0 {SECOND_TONE_HZ:g} ]
alter @vrf2_n[sin] = [ 0 0 {SECOND_TONE_HZ:g} ]
{sweep}
.endc
.end
"""


# runs

def simulate(folder, name, deck):
    (folder / f"{name}.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(log)
    reason = run_failure(log, run.returncode)
    if reason:
        raise MeasurementError(f"ngspice {name} failed ({reason}), see {folder / (name + '.log')}")
    return run.stdout


def run_failure(log, returncode):
    """Why an ngspice run failed, or None.

    A singular matrix inside gmin stepping is recovered and leaves no trace in the result.
    Node names such as mirror_gate in a printed operating point are not errors.
    """
    failed = re.search(r"\berror|aborted|too small|no convergence", log, re.IGNORECASE)
    if failed:
        return failed.group(0)
    return f"exit {returncode}" if returncode != 0 else None


def read_columns(path, count):
    """Value columns of a wrdata file with `count` vectors, with the scale in front."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if data.shape[1] != 2 * count or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: {data.shape} is not {count} vectors of finite values")
    return [data[:, 0]] + [data[:, 2 * index + 1] for index in range(count)]


def blocks(folder, header, netlist, temperature):
    """Model parameters from the block runs and the netlist."""
    thermal_voltage = 1.380649e-23 * (temperature + 273.15) / 1.602176634e-19
    parameters = {}

    netlist_text = Path(netlist).read_text()
    devices = npn_instances(netlist_text, "gilbert_core")
    text = simulate(folder, "pair", pair_deck(header, netlist, devices))
    printed = parse_results(text, ["if_level", "hold_current", "transfer", "zin", "zif"])
    if abs(printed["hold_current"]) > 1e-6:
        raise MeasurementError(f"IF hold source still carries {printed['hold_current']:g} A")
    network = input_network(complex(printed["zin"]), complex(printed["transfer"]), RF_HZ)
    parameters.update(network)
    _, v_diff, i_diff = read_columns(folder / "pair.dat", 2)
    pair = pair_fit(v_diff, i_diff)
    parameters.update({name: pair[name] for name in ("i_tail", "r_emitter", "v_junction")})
    parameters.update(if_load(complex(printed["zif"]), IF_HZ))
    parameters["v_common"] = printed["if_level"]
    voltage, current = read_columns(folder / "clamp.dat", 1)
    parameters.update(clamp_fit(voltage, current, thermal_voltage))

    per_side = [net_capacitance(netlist_text, "gilbert_core", net, partner)
                for net, partner in (("col_p", "col_n"), ("col_n", "col_p"))]
    parameters["c_quad"] = sum(per_side) / 2

    text = simulate(folder, "offset", offset_deck(header, netlist))
    dac_step = parse_results(text, ["dac_step"])["dac_step"]
    sweep, preamp = read_columns(folder / "comparator.dat", 1)
    trip = zero_crossing(sweep, preamp)
    # the search stops between the trip point and one code above it
    parameters["v_offset"] = abs(trip) + abs(dac_step)

    simulate(folder, "lo", lo_deck(header, netlist))
    time, lo = read_columns(folder / "lo.dat", 1)
    start = 10e-9
    lo_amplitude, _ = tone(time, lo, LO_HZ, start, start + 24 / LO_HZ, step=0.5e-12)

    extra = {"input_loss_db": -20 * math.log10(abs(complex(printed["transfer"]))),
             "zin_real_ohm": complex(printed["zin"]).real, "zin_imag_ohm": complex(printed["zin"]).imag,
             "gm_ms": pair["gm"] * 1e3, "dac_step_mv": abs(dac_step) * 1e3, "comparator_trip_mv": trip * 1e3}
    return parameters, lo_amplitude, extra


def model_runs(folder, temperature, parameters, lo_amplitude):
    models = folder / "model"
    models.mkdir(exist_ok=True)
    write_spiceinit(models, [MODEL_OSDI])
    simulate(models, "model", model_deck(temperature, parameters, lo_amplitude))

    record = read_wrdata(models / "gain.dat", ["vif", "vrf"])
    gain_db = conversion_gain(record, CONVERT_WINDOW)

    fundamentals, products = [], []
    for index in range(len(TWO_TONE_DBM)):
        record = read_wrdata(models / f"two_tone{index}.dat", ["vif"])
        fundamental, product = two_tone_levels(record, TWO_TONE_WINDOW)
        fundamentals.append(fundamental)
        products.append(product)
    iip3, slope = intercept(TWO_TONE_DBM, fundamentals, products)
    record = read_wrdata(models / f"two_tone{len(TWO_TONE_DBM)}.dat", ["vif"])
    fundamental, product = two_tone_levels(record, TWO_TONE_WINDOW)

    gains = []
    for index, level in enumerate(COMPRESSION_DBM):
        record = read_wrdata(models / f"level{index}.dat", ["vif"])
        amplitude, _ = tone(record["time"], record["vif"], IF_HZ, *CONVERT_WINDOW)
        if amplitude <= 0:
            raise MeasurementError(f"no IF tone at {level:g} dBm")
        gains.append(20 * math.log10(amplitude / emf_of(level)))
    # kept for the datasheet's compression curve
    rows = "".join(f"{level:g},{gain:.6f}\n" for level, gain in zip(COMPRESSION_DBM, gains))
    (models / "compression.csv").write_text("available_dbm,gain_over_emf_db\n" + rows)
    return {"model_gain_db": gain_db, "iip3_dbm": iip3, "im3_slope": slope,
            "im3_dbc_at_m20": product - fundamental,
            "p1db_dbm": compression_point(COMPRESSION_DBM, gains)}


def main():
    folder = run_folder()
    header, netlist = signoff_netlist()
    temperature = supply("SIGNOFF_TEMP")
    if not MODEL_OSDI.exists():
        raise MeasurementError(f"{MODEL_OSDI} is missing: run make model")
    write_spiceinit(folder)

    parameters, lo_amplitude, extra = blocks(folder, header, netlist, temperature)
    simulate(folder, "transistor", transistor_deck(header, netlist))
    transistor_db = conversion_gain(read_wrdata(folder / "transistor.dat", ["vif", "vrf"]), CONVERT_WINDOW)
    figures = model_runs(folder, temperature, parameters, lo_amplitude)

    report({
        "iip3_dbm": figures["iip3_dbm"],
        "im3_slope": figures["im3_slope"],
        "im3_dbc_at_m20": figures["im3_dbc_at_m20"],
        "gain_error_db": gain_error(figures["model_gain_db"], transistor_db),
        "model_gain_db": figures["model_gain_db"],
        "transistor_gain_db": transistor_db,
        "p1db_dbm": figures["p1db_dbm"],
        "residual_offset_mv": parameters["v_offset"] * 1e3,
        "input_loss_db": extra["input_loss_db"],
        "zin_real_ohm": extra["zin_real_ohm"],
        "zin_imag_ohm": extra["zin_imag_ohm"],
        "gm_ms": extra["gm_ms"],
        "tail_ma": parameters["i_tail"] * 1e3,
        "r_emitter_ohm": parameters["r_emitter"],
        "quad_emitter_ff": parameters["c_quad"] * 1e15,
        "lo_amplitude_mv": lo_amplitude * 1e3,
        "r_out_ohm": parameters["r_out"],
        "c_out_ff": parameters["c_out"] * 1e15,
        "clamp_rs_ohm": parameters["clamp_rs"],
        "dac_step_mv": extra["dac_step_mv"],
        "comparator_trip_mv": extra["comparator_trip_mv"],
    })


if __name__ == "__main__":
    main_guard(main)
