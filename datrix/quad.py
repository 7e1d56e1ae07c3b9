import sys
from pathlib import Path

from datrix import measure, ngspice, post
from datrix.waveform import MeasurementError, read_table, read_tones


# Where the quad devices sit: the drawn core is extracted flat, the schematic
# keeps the quad as its own subcircuit. The channel current (ids) is read
# rather than a terminal current, which carries the gate capacitances' LO
# current as well.
FORMS = (
    ("core", ("log_p", "log_n"), {"rfd_p": "p", "rfd_n": "n"}, ("out_p", "out_n"), "xdut.xopen.xcore"),
    ("quad", ("lo_p", "lo_n"), {"s_p": "p", "s_n": "n"}, ("out_p", "out_n"), "xdut.xopen.xcore.xquad"),
)
DEVICE = "sg13_lv_nmos"
PRF_DBM = -12.0

DECK = """\
* quad pair currents at {prf_dbm:g} dBm
.include "{header}"
.include "{netlist}"

{tops}

{stimulus}

.control
option method=gear
save {saves}
tran 2p $&tstop 0 2p
let iquad_p = {sum_p}
let iquad_n = {sum_n}
set wr_singlescale
set wr_vecnames
wrdata {{result}} iquad_p iquad_n
print frf flo tstart tstop > tones.txt
.endc
.end
"""


def quad_devices(text):
    """Channel-current vectors of the quad devices on each RF drain, found in the netlist."""
    lines = text.splitlines()
    for name, gates, drains, outputs, path in FORMS:
        found = [k for k, line in enumerate(lines) if line.split()[:2] == [".subckt", name]]
        if len(found) != 1:
            continue
        start = found[0]
        end = next(
            (k for k in range(start, len(lines)) if lines[k].split()[:1] == [".ends"]), None
        )
        if end is None:
            raise MeasurementError(f"subcircuit {name} has no .ends")

        devices = {"p": [], "n": []}
        seen = set()
        for line in lines[start + 1 : end]:
            fields = line.split()
            if len(fields) < 6 or fields[5].lower() != DEVICE or fields[2] not in gates:
                continue
            terminals = (fields[1], fields[3])
            side_nets = [net for net in terminals if net in drains]
            other = [net for net in terminals if net not in drains]
            if len(side_nets) != 1 or other[0] not in outputs:
                continue
            side = drains[side_nets[0]]
            devices[side].append(f"@n.{path}.{fields[0].lower()}.n{DEVICE}[ids]")
            seen.add((side, fields[2]))

        missing = [f"{side} on {gate}" for side in devices for gate in gates if (side, gate) not in seen]
        if missing:
            raise MeasurementError(f"subcircuit {name}: no quad device at {', '.join(missing)}")
        if len(devices["p"]) != len(devices["n"]):
            raise MeasurementError(
                f"subcircuit {name}: {len(devices['p'])} and {len(devices['n'])} quad "
                "devices on the two RF drains"
            )
        return devices
    raise MeasurementError("netlist holds neither a flat core nor a quad subcircuit")


def quad_deck(header, netlist, devices, prf_dbm=PRF_DBM):
    tops = "\n\n".join([ngspice.subckt_text("datrix"), ngspice.subckt_text("datrix_open")])
    return DECK.format(
        prf_dbm=prf_dbm,
        header=header,
        netlist=netlist,
        tops=tops,
        stimulus=ngspice.conversion_stimulus(prf_dbm),
        saves=" ".join(devices["p"] + devices["n"]),
        sum_p=" + ".join(devices["p"]),
        sum_n=" + ".join(devices["n"]),
    )


def quad_figures(table, tones):
    t0, t1 = post.window(tones)
    time = table.time
    sides = [table.column("iquad_p"), table.column("iquad_n")]
    return [
        ("quad_dc_ma", min(measure.time_average(time, side, t0, t1) for side in sides) * 1e3),
        ("quad_min_ma", min(measure.window_min(time, side, t0, t1) for side in sides) * 1e3),
    ]


def measure_quad(folder, header, netlist):
    try:
        text = Path(netlist).read_text()
    except OSError as exc:
        raise MeasurementError(f"{netlist}: cannot read ({exc})") from None
    devices = quad_devices(text)
    path = ngspice.run(folder, "quad", quad_deck(header, netlist, devices))
    return quad_figures(read_table(path), read_tones(folder / "tones.txt"))


def main():
    return ngspice.command(
        "datrix.quad",
        ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"),
        lambda env: (
            [],
            measure_quad(Path(env["SIGNOFF_DIR"]), env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]),
        ),
    )


if __name__ == "__main__":
    sys.exit(main())
