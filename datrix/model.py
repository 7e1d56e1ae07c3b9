import math
import sys
from pathlib import Path

import numpy as np

from datrix import measure, ngspice, post
from datrix.waveform import MeasurementError, read_table, read_tones

BENCHES = ngspice.BENCHES

FRF, RSRC, IREF = ngspice.stimulus("frf", "rsrc", "iref_dc")
# the stimulus sets the LO this far below the RF
FIF = 100e6
FLO = FRF - FIF
IF_LOAD = 1e3
IF_LOAD_CAP = 1e-12

# the second IF load of the follower fit, for its output resistance
IF_LOAD_LIGHT = 2e3
FOLLOWER_FREQ = 1e6

# quad gate difference, volts: the hold of one state, and the switching sweep
HOLD_V = 0.4
SWITCH_POINTS = (0.0, 0.01, 0.02, 0.03, 0.04, 0.05, 0.06, 0.08, 0.1, 0.13, 0.16, 0.2, 0.3)

# available RF power of the two conversion runs, and the compression fit
SMALL_DBM = -30.0
LARGE_DBM = -12.0

# the gate amplitude of the large run over the small one, as a share of the
# rise of the source: a power line that did not reach the source reads 1/8
RISE_TOLERANCE = 0.2

# the switching sweep over the held state: at most this far above one, and at
# least this close to one at its last point
SWITCH_OVERSHOOT = 1.05
SWITCH_LAST = 0.9

PROBE = "datrix_probe"
PROBE_PORTS = ("ifl_p", "ifl_n", "log_p", "log_n", "vlo")
MODEL_CARD = "datrix_fit"
MODEL_MODULE = "datrix_va"


def probe_top(text):
    """The top level with its load, quad gate and LO bias nets brought out as ports."""
    lines = text.splitlines()
    fields = lines[0].split()
    body = lines[1:-1]
    nets = {net for line in body for net in line.split()[1:]}
    missing = [port for port in PROBE_PORTS if port not in nets]
    if missing:
        raise MeasurementError(f"top level has no net {', '.join(missing)}")
    header = " ".join([".subckt", PROBE] + fields[2:] + list(PROBE_PORTS))
    return "\n".join([header] + body + [f".ends {PROBE}"])


def top_levels():
    return "\n\n".join(
        [ngspice.subckt_text("datrix_open"), probe_top(ngspice.subckt_text("datrix"))]
    )


PREAMBLE = """\
* {title}
.include "{header}"
.include "{netlist}"

{tops}

vdd vdd 0 {{vdd}}
iref 0 iref dc {iref}
rsp rsp rf_p {rsrc}
rsn rsn rf_n {rsrc}
rlp lsp lo_p {rsrc}
rln lsn lo_n {rsrc}
vpd pd 0 dc 0
xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n iref pd ifl_p ifl_n log_p log_n vlo {probe}
rip if_p 0 {rif}
rin if_n 0 {rif}
cip if_p 0 {cif}
cin if_n 0 {cif}
"""

# quad gates held about the LO bias, log_p above log_n
HOLD = """\
elop log_p hold_p vlo 0 1
vhp hold_p 0 dc {half}
elon log_n hold_n vlo 0 1
vhn hold_n 0 dc {minus_half}
"""

# load nodes at AC ground through 0 V sources, which read the quad current
SHORT = """\
vsp ifl_p short_p dc 0
csp short_p 0 1u
vsn ifl_n short_n dc 0
csn short_n 0 1u
"""

PORTS = """\
vrfp rsp 0 dc 0 ac 1
vrfn rsn 0 dc 0 ac 1 180
vlop lsp 0 dc 0 ac 0
vlon lsn 0 dc 0 ac 0 180

.control
op
let idd = -i(vdd)
let viref = v(iref)
let vif_dc = v(if_p)
print idd viref vif_dc > {{result}}

ac lin 1 {frf} {frf}
let yrf = (v(rsp) - v(rf_p)) / {rsrc} / v(rf_p)
let grf = real(yrf)
let brf = imag(yrf)
let krf = mag(v(xdut.xopen.rfg_p) - v(xdut.xopen.rfg_n)) / mag(v(rf_p) - v(rf_n))
print grf brf krf >> {{result}}

alter vrfp acmag = 0
alter vrfn acmag = 0
alter vlop acmag = 1
alter vlon acmag = 1
ac lin 1 {flo} {flo}
let ylo = (v(lsp) - v(lo_p)) / {rsrc} / v(lo_p)
let glo = real(ylo)
let blo = imag(ylo)
let klo = mag(v(log_p) - v(log_n)) / mag(v(lo_p) - v(lo_n))
print glo blo klo >> {{result}}
.endc
.end
"""

TRANSCONDUCTANCE = """\
vrfp rsp 0 dc 0 ac 1
vrfn rsn 0 dc 0 ac 1 180
vlop lsp 0 dc 0
vlon lsn 0 dc 0

.control
ac lin 1 {fif} {fif}
let gm_low = mag(i(vsp) - i(vsn)) / mag(v(xdut.xopen.rfg_p) - v(xdut.xopen.rfg_n))
print gm_low > {{result}}
{sweep}
.endc
.end
"""

SWEEP_POINT = """\
alter vhp dc = {half}
alter vhn dc = {minus_half}
ac lin 1 {frf} {frf}
let gm_{index} = mag(i(vsp) - i(vsn)) / mag(v(xdut.xopen.rfg_p) - v(xdut.xopen.rfg_n))
let vd_{index} = {vd}
print vd_{index} gm_{index} >> {{result}}
"""

LOAD = """\
vrfp rsp 0 dc 0
vrfn rsn 0 dc 0
vlop lsp 0 dc 0
vlon lsn 0 dc 0
iinj ifl_n ifl_p dc 0 ac 1

.control
ac lin 1 {fif} {fif}
let zside = (v(ifl_p) - v(ifl_n)) / 2
let gload = real(1 / zside)
let bload = imag(1 / zside)
print gload bload > {{result}}

alter vhp dc = 0
alter vhn dc = 0
ac lin 1 {fif} {fif}
let zside = (v(ifl_p) - v(ifl_n)) / 2
let gload_crossing = real(1 / zside)
print gload_crossing >> {{result}}
alter vhp dc = {half}
alter vhn dc = {minus_half}

ac lin 1 {ffollow} {ffollow}
let follow_heavy = mag(v(if_p) - v(if_n)) / mag(v(ifl_p) - v(ifl_n))
print follow_heavy >> {{result}}
alter rip r = {rlight}
alter rin r = {rlight}
ac lin 1 {ffollow} {ffollow}
let follow_light = mag(v(if_p) - v(if_n)) / mag(v(ifl_p) - v(ifl_n))
print follow_light >> {{result}}
.endc
.end
"""

# The model stands in for the top level under the conversion bench's own
# stimulus and drive files.
MODEL_DECK = """\
* {title}
.include "{header}"
.include "{card}"

.subckt datrix vdd vss rf_p rf_n lo_p lo_n if_p if_n iref pd
nmix vdd vss rf_p rf_n lo_p lo_n if_p if_n iref pd {card_name}
.ends datrix

{stimulus}

.control
option method=gear
save v(if_p) v(if_n) v(n.xdut.nmix#rfg_p) v(n.xdut.nmix#rfg_n)
tran 2p $&tstop 0 2p
let vif = v(if_p) - v(if_n)
let vrf = v(n.xdut.nmix#rfg_p) - v(n.xdut.nmix#rfg_n)
set wr_singlescale
set wr_vecnames
wrdata {{result}} vif vrf
print frf flo tstart tstop > tones.txt
.endc
.end
"""


def settings():
    """RF and LO frequencies and iref of this run: those that the row sets, else the stimulus's."""
    frf = ngspice.parameter("frf", FRF)
    return frf, frf - FIF, ngspice.parameter("iref_dc", IREF)


def fitting_deck(title, header, netlist, body, hold=None, short=False):
    iref = settings()[2]
    parts = [
        PREAMBLE.format(
            title=title,
            header=header,
            netlist=netlist,
            tops=top_levels(),
            iref=iref,
            rsrc=RSRC,
            probe=PROBE,
            rif=IF_LOAD,
            cif=IF_LOAD_CAP,
        )
    ]
    if hold is not None:
        parts.append(HOLD.format(half=hold / 2, minus_half=-hold / 2))
    if short:
        parts.append(SHORT)
    parts.append(body)
    return "\n".join(parts)


def ports_deck(header, netlist):
    frf, flo, _ = settings()
    body = PORTS.format(frf=frf, flo=flo, rsrc=RSRC)
    return fitting_deck("input ports, quad at its crossing", header, netlist, body)


def transconductance_deck(header, netlist):
    frf = settings()[0]
    points = [(index, vd) for index, vd in enumerate(SWITCH_POINTS)] + [("hold", HOLD_V)]
    sweep = "".join(
        SWEEP_POINT.format(index=index, vd=vd, half=vd / 2, minus_half=-vd / 2, frf=frf)
        for index, vd in points
    )
    body = TRANSCONDUCTANCE.format(fif=FIF, sweep=sweep)
    return fitting_deck(
        "quad current over gate voltage, loads at AC ground",
        header,
        netlist,
        body,
        hold=HOLD_V,
        short=True,
    )


def load_deck(header, netlist):
    body = LOAD.format(
        fif=FIF, ffollow=FOLLOWER_FREQ, rlight=IF_LOAD_LIGHT, half=HOLD_V / 2, minus_half=-HOLD_V / 2
    )
    return fitting_deck("load and followers, quad held", header, netlist, body, hold=HOLD_V)


def source_amplitude(prf_dbm):
    """Peak of each side's source for an available power of both sides together."""
    return math.sqrt(8 * 2 * RSRC * 1e-3 * 10 ** (prf_dbm / 10)) / 2


def transistor_deck(header, netlist, prf_dbm=None):
    """The conversion bench's own deck on the run's netlist, with the load nodes written too."""
    source = BENCHES / "conversion.sp"
    try:
        lines = source.read_text().splitlines()
    except OSError as exc:
        raise MeasurementError(f"{source}: cannot read ({exc})") from None
    top = ".include ../spice/datrix.spice"
    if lines.count(top) != 1:
        raise MeasurementError(f"{source}: no single '{top}' line")
    saves = [k for k, line in enumerate(lines) if line.startswith("save ")]
    writes = [k for k, line in enumerate(lines) if line.startswith("wrdata conversion.txt ")]
    if len(saves) != 1 or len(writes) != 1:
        raise MeasurementError(f"{source}: no single save and wrdata conversion.txt line")

    cells = [
        f'.include "{header}"',
        f'.include "{netlist}"',
        ngspice.subckt_text("datrix"),
        ngspice.subckt_text("datrix_open"),
    ]
    text = []
    for number, line in enumerate(lines):
        if line == top:
            text.extend(cells)
        elif line.startswith(".include "):
            text.append(f'.include "{BENCHES / line.split()[1]}"')
            if line.split()[1] == "stimulus.inc":
                text.extend(ngspice.row_parameters())
                if prf_dbm is not None:
                    text.append(f".param prf_dbm={prf_dbm:g}")
        elif number == saves[0]:
            text.append(line + " v(xdut.ifl_p) v(xdut.ifl_n)")
        elif number == writes[0]:
            text.append("let vload = v(xdut.ifl_p) - v(xdut.ifl_n)")
            text.append(line.replace("wrdata conversion.txt", "wrdata {result}") + " vload")
        else:
            text.append(line)
    return "\n".join(text) + "\n"


def model_deck(header, card, prf_dbm):
    return MODEL_DECK.format(
        title=f"Datrix model conversion at {prf_dbm:g} dBm",
        header=header,
        card=card,
        card_name=MODEL_CARD,
        stimulus=ngspice.conversion_stimulus(prf_dbm),
    )


# fits


def port_network(conductance, susceptance, freq, name):
    """Shunt resistance and capacitance of one port side from its admittance."""
    if conductance <= 0:
        raise MeasurementError(f"{name} port conductance is {conductance:.6g} S")
    if susceptance < 0:
        raise MeasurementError(f"{name} port admittance is inductive ({susceptance:.6g} S)")
    return 1.0 / conductance, susceptance / (2 * math.pi * freq)


def rf_pole(gm_low, gm_rf, freq):
    """Pole frequency of a single-pole roll-off from gm near DC and gm at freq."""
    if not (gm_low > 0 and gm_rf > 0):
        raise MeasurementError(f"transconductance must be positive ({gm_low:.6g}, {gm_rf:.6g} S)")
    if gm_rf >= gm_low:
        raise MeasurementError(
            f"transconductance at {freq:.4g} Hz ({gm_rf:.6g} S) does not fall below "
            f"that at the IF ({gm_low:.6g} S)"
        )
    return freq / math.sqrt((gm_low / gm_rf) ** 2 - 1)


def switching(vd, width, sharpness):
    """Smooth square wave of the quad: x / (1 + |x|^n)^(1/n) with x = vd / width."""
    x = np.asarray(vd) / width
    return x / (1 + np.abs(x) ** sharpness) ** (1 / sharpness)


def switching_fit(points, held):
    """Width and sharpness of the switching fitted by least squares to gm(vd) / gm(hold)."""
    vd = np.array([point for point, _ in points])
    ratio = np.array([value for _, value in points]) / held
    if len(vd) < 3 or not np.all(np.diff(vd) > 0):
        raise MeasurementError("switching sweep needs at least three rising points")
    if np.any(ratio > SWITCH_OVERSHOOT) or ratio[-1] < SWITCH_LAST:
        raise MeasurementError(
            f"switching sweep does not rise to the held state (last ratio {ratio[-1]:.3g})"
        )
    widths = np.geomspace(1e-2, 1.0, 801)
    sharpnesses = np.linspace(1.5, 12.0, 211)
    errors = np.array(
        [[np.sum((switching(vd, w, n) - ratio) ** 2) for n in sharpnesses] for w in widths]
    )
    row, col = np.unravel_index(int(np.argmin(errors)), errors.shape)
    if row in (0, len(widths) - 1) or col in (0, len(sharpnesses) - 1):
        raise MeasurementError("switching fit found at the edge of its search range")
    return float(widths[row]), float(sharpnesses[col])


def describing_ratio(amplitude, vlin):
    """Fundamental of vlin tanh(amplitude cos / vlin) over amplitude."""
    theta = np.linspace(0.0, 2 * math.pi, 2049)[:-1]
    wave = vlin * np.tanh(amplitude * np.cos(theta) / vlin)
    return float(2 * np.mean(wave * np.cos(theta)) / amplitude)


def linear_range(small, large, compression):
    """vlin whose tanh compresses by the measured ratio between the two gate amplitudes.

    The whole compression of the core is put into the transconductance. With
    the quad held and the load nodes at AC ground the transconductor alone
    gave two thirds of it.
    """
    if not (0 < small < large):
        raise MeasurementError(f"gate amplitudes {small:.6g} and {large:.6g} V are not rising")
    target = 10 ** (-compression / 20)
    if not 0 < target < 1:
        raise MeasurementError(
            f"core does not compress ({compression:.4g} dB)"
        )

    def ratio(vlin):
        return describing_ratio(large, vlin) / describing_ratio(small, vlin)

    low, high = 1e-3, 100.0
    if not ratio(low) < target < ratio(high):
        raise MeasurementError(f"compression of {compression:.4g} dB is outside the fit range")
    for _ in range(60):
        middle = math.sqrt(low * high)
        if ratio(middle) < target:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def follower(heavy, light, r_heavy=IF_LOAD, r_light=IF_LOAD_LIGHT):
    """Open-circuit gain and output resistance from the gains into two resistive loads."""
    if not (0 < heavy < light):
        raise MeasurementError(
            f"follower gain must rise with the lighter load ({heavy:.6g}, {light:.6g})"
        )
    slope = (1 / heavy - 1 / light) / (1 / r_heavy - 1 / r_light)
    gain = 1 / (1 / heavy - slope / r_heavy)
    return gain, slope * gain


def fit(folder, header, netlist):
    frf, flo, iref = settings()
    values = read_tones(ngspice.run(folder, "ports", ports_deck(header, netlist)))
    rin_rf, cin_rf = port_network(values["grf"], values["brf"], frf, "RF")
    rin_lo, cin_lo = port_network(values["glo"], values["blo"], flo, "LO")
    if values["viref"] <= 0 or values["idd"] <= 0:
        raise MeasurementError("reference pin or supply current is not positive")

    sweep = read_tones(ngspice.run(folder, "transconductance", transconductance_deck(header, netlist)))
    gm_rf = sweep["gm_hold"]
    points = [(sweep[f"vd_{index}"], sweep[f"gm_{index}"]) for index in range(len(SWITCH_POINTS))]

    width, sharpness = switching_fit(points, gm_rf)

    load = read_tones(ngspice.run(folder, "load", load_deck(header, netlist)))
    if not 0 < load["gload"] <= load["gload_crossing"]:
        raise MeasurementError(
            f"load conductance {load['gload']:.6g} S held, {load['gload_crossing']:.6g} S "
            "at the crossing"
        )
    av, rout = follower(load["follow_heavy"], load["follow_light"])

    return {
        "rin_rf": rin_rf,
        "cin_rf": cin_rf,
        "kin_rf": values["krf"],
        "rin_lo": rin_lo,
        "cin_lo": cin_lo,
        "kin_lo": values["klo"],
        "gm": sweep["gm_low"],
        "fpole": rf_pole(sweep["gm_low"], gm_rf, frf),
        "vsw": width,
        "sharp": sharpness,
        "gcross": load["gload_crossing"] - load["gload"],
        "rload": 1 / load["gload"],
        "cload": max(load["bload"], 0.0) / (2 * math.pi * FIF),
        "av": av,
        "rout": rout,
        "vocm": values["vif_dc"] * (IF_LOAD + rout) / IF_LOAD,
        "idd": values["idd"],
        "riref": values["viref"] / iref,
        "follow_dc": load["follow_heavy"],
    }


def model_card(parameters):
    fields = " ".join(f"{name}={value:.8g}" for name, value in parameters.items())
    return f".model {MODEL_CARD} {MODEL_MODULE} {fields}\n"


def conversion(folder, table_path):
    """The run's table and tones, with the RF at the gates, the gain and the IF offset."""
    tones = read_tones(folder / "tones.txt")
    table = read_table(table_path)
    _, rf_amp, gain = post.conversion_gain(table, tones)
    t0, t1 = post.window(tones)
    offset = measure.time_average(table.time, table.column("vif"), t0, t1)
    return table, tones, rf_amp, gain, offset


def model_run(folder, header, card, prf_dbm):
    name = f"model_{abs(prf_dbm):g}dbm"
    path = ngspice.run(folder, name, model_deck(header, card, prf_dbm))
    return conversion(folder, path)[2:]


def core_run(folder, header, netlist, prf_dbm=None):
    """RF at the gates, the gain, the IF at the load nodes and the IF offset."""
    name = "transistor" if prf_dbm is None else f"transistor_{abs(prf_dbm):g}dbm"
    path = ngspice.run(folder, name, transistor_deck(header, netlist, prf_dbm))
    table, tones, rf_amp, gain, offset = conversion(folder, path)
    t0, t1 = post.window(tones)
    load = abs(
        measure.tone_amplitude(table.time, table.column("vload"), post.if_frequency(tones), t0, t1)
    )
    return rf_amp, gain, load, offset


def measure_model(folder, header, netlist):
    parameters = fit(folder, header, netlist)

    # transistors: the bench's gain, and the core's compression at its load nodes
    rf_small, transistor_gain, load_small, transistor_offset = core_run(folder, header, netlist)
    rf_large, _, load_large, _ = core_run(folder, header, netlist, LARGE_DBM)
    core_compression = measure.compression_db(
        measure.gain_db(load_small, rf_small), measure.gain_db(load_large, rf_large)
    )
    parameters["vlin"] = linear_range(rf_small, rf_large, core_compression)
    parameters["vos"] = transistor_offset / parameters.pop("follow_dc")

    card = folder / "model.lib"
    card.write_text(model_card(parameters))
    model_small, gain_small, offset = model_run(folder, header, card, SMALL_DBM)
    model_large, gain_large, _ = model_run(folder, header, card, LARGE_DBM)

    # the card's power must have reached the source
    expected = 10 ** ((LARGE_DBM - SMALL_DBM) / 20)
    for name, small, large in (("model", model_small, model_large), ("transistor", rf_small, rf_large)):
        if abs(large / small / expected - 1) > RISE_TOLERANCE:
            raise MeasurementError(
                f"{name} gate amplitude rose {large / small:.4g} times from "
                f"{SMALL_DBM:g} to {LARGE_DBM:g} dBm, not about {expected:.4g}"
            )

    figures = [
        ("transistor_gain_db", transistor_gain),
        ("model_gain_db", gain_small),
        ("gain_error_db", abs(gain_small - transistor_gain)),
        ("model_compression_db", measure.compression_db(gain_small, gain_large)),
        ("model_offset_mv", offset * 1e3),
    ]
    return parameters, core_compression, figures


def notes_and_figures(env):
    parameters, core_compression, figures = measure_model(
        Path(env["SIGNOFF_DIR"]), env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    )
    notes = [f"parameter {name} {value:.6g}" for name, value in parameters.items()]
    notes.append(f"core compression at the load nodes {core_compression:.4g} dB")
    return notes, figures


def main():
    return ngspice.command(
        "datrix.model", ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"), notes_and_figures
    )


if __name__ == "__main__":
    sys.exit(main())
