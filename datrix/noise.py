import math
import sys
from pathlib import Path

from datrix import ngspice
from datrix.waveform import MeasurementError, read_tones

BOLTZMANN = 1.380649e-23
T0_CELSIUS = 16.85

# A square-wave switch keeps white noise at its density while the wanted
# sideband falls by 2/pi.
SWITCHING_DB = 20.0 * math.log10(math.pi / 2.0)

FRF, RSRC, IREF = ngspice.stimulus("frf", "rsrc", "iref_dc")
LO_HOLD_V = 0.2

# rppd of about 1 kohm against an ideal resistor at the same temperature
RPPD_CHECK = """\
* rppd thermal noise check
.include "{header}"
iin 0 n dc 0 ac 1
xr n 0 0 rppd w=1u l=3.6u

.control
ac lin 1 1e6 1e6
let rdc = mag(v(n))
noise v(n) iin lin 1 1e6 1e6
setplot noise1
let density = onoise_spectrum
let rdc = ac1.rdc
print rdc density > {result}
.endc
.end
"""

OPEN_TOP = "datrix_open"

# The quad gates are held one state apart by ideal sources around the LO
# gate level of the bias block, log_p above log_n. The source resistors stay
# at 290 K while the circuit runs at the corner temperature. The IF buffer is
# left out: at the RF frequency its device noise would reach the load nodes
# through its gate capacitance, which the 100 MHz IF never sees. The LO port's
# bias resistors carry equal and opposite currents from the held gates, so the
# LO gate level does not move.
# The open top level is copied out of the top-level file, not included: that
# file includes the cells' schematics, which the run's netlist replaces.
ONE_STATE = """\
* one-state noise of the mixer core
.include "{header}"
.include "{netlist}"

{top}

vdd vdd 0 {{vdd}}
iref 0 iref dc {iref}

vrfp rsp 0 dc 0 ac 1
vrfn rsn 0 dc 0 ac 1 180
rsp rsp rf_p {rsrc} temp={t0} noisy={noisy}
rsn rsn rf_n {rsrc} temp={t0} noisy={noisy}
rlp lo_p 0 {rsrc}
rln lo_n 0 {rsrc}

vpd pd 0 dc 0
xopen vdd 0 rf_p rf_n lo_p lo_n ifl_p ifl_n iref vbleed vbleed vtail vtail log_p log_n vlo vsink pd {open_top}
elop log_p vlo_hi vlo 0 1
vlop vlo_hi 0 dc {hold}
elon log_n vlo_lo vlo 0 1
vlon vlo_lo 0 dc {minus_hold}

.control
noise v(ifl_p, ifl_n) vrfp lin 1 {frf} {frf}
setplot noise1
let density = onoise_spectrum
print density > {result}
.endc
.end
"""


def open_top_level(path=ngspice.TOP_LEVEL):
    """The text of the open top-level subcircuit, .subckt to .ends."""
    return ngspice.subckt_text(OPEN_TOP, path)


def one_state_deck(header, netlist, top, noisy):
    return ONE_STATE.format(
        header=header,
        netlist=netlist,
        top=top,
        open_top=OPEN_TOP,
        iref=ngspice.parameter("iref_dc", IREF),
        rsrc=RSRC,
        t0=T0_CELSIUS,
        noisy=noisy,
        hold=LO_HOLD_V,
        minus_hold=-LO_HOLD_V,
        frf=ngspice.parameter("frf", FRF),
        result="{result}",
    )


def environment():
    return ngspice.environment(
        ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP")
    )


def run_ngspice(folder, name, text):
    return read_tones(ngspice.run(folder, name, text))


def thermal_density(resistance, celsius):
    """Open-circuit voltage noise density of a resistor, V^2/Hz."""
    return 4.0 * BOLTZMANN * (celsius + 273.15) * resistance


def rppd_noise_ratio(values, celsius):
    """rppd .noise density over 4kTR at the same temperature."""
    resistance = values["rdc"]
    if resistance <= 0:
        raise MeasurementError(f"rppd check resistance is {resistance:.6g} ohm")
    return values["density"] ** 2 / thermal_density(resistance, celsius)


def noise_figure_db(total, circuit):
    """NF from output noise densities with and without the source resistors' noise."""
    if not (total > 0 and circuit >= 0):
        raise MeasurementError(
            f"noise densities must be positive, got {total:.6g} and {circuit:.6g}"
        )
    source = total**2 - circuit**2
    if source <= 0:
        raise MeasurementError(
            "output noise without the source is not below the total "
            f"({circuit:.6g} against {total:.6g} V/sqrt(Hz))"
        )
    return 10.0 * math.log10(total**2 / source)


def ssb_estimate_db(nf_one_state):
    """SSB noise figure of the switching mixer from the one-state figure."""
    return nf_one_state + SWITCHING_DB


def measure(folder, header, netlist, celsius):
    rppd = run_ngspice(folder, "rppd_check", RPPD_CHECK.replace("{header}", header))
    ratio = rppd_noise_ratio(rppd, celsius)

    top = open_top_level()
    densities = {}
    for noisy in (1, 0):
        deck = one_state_deck(header, netlist, top, noisy)
        name = "one_state" if noisy else "one_state_quiet_source"
        densities[noisy] = run_ngspice(folder, name, deck)["density"]

    nf_one_state = noise_figure_db(densities[1], densities[0])
    return [
        ("rppd_noise_ratio", ratio),
        ("out_noise_nv", densities[1] * 1e9),
        ("out_noise_circuit_nv", densities[0] * 1e9),
        ("nf_one_state_db", nf_one_state),
        ("nf_ssb_db", ssb_estimate_db(nf_one_state)),
    ]


def main():
    # estimate: one switching state, scaled for square-wave switching
    return ngspice.command(
        "datrix.noise",
        ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"),
        lambda env: (
            [],
            measure(
                Path(env["SIGNOFF_DIR"]),
                env["SIGNOFF_HEADER"],
                env["SIGNOFF_NETLIST"],
                float(env["SIGNOFF_TEMP"]),
            ),
        ),
    )


if __name__ == "__main__":
    sys.exit(main())
