"""Wiring capacitance of the differential nets of the drawn core, from its extracted netlist."""

import argparse
import sys
from pathlib import Path

CELL = "core"
PAIRS = {
    "rfg": ("rfg_p", "rfg_n"),
    "rfd": ("rfd_p", "rfd_n"),
    "log": ("log_p", "log_n"),
    "out": ("out_p", "out_n"),
}


class WiringError(Exception):
    pass


def cell_lines(text, cell):
    """Lines of one subcircuit, continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    body = None
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            body = []
        elif keyword == ".ends" and body is not None:
            return body
        elif body is not None:
            body.append(line)
    raise WiringError(f"no complete subcircuit {cell}")


def net_capacitance(lines):
    """Total wiring capacitance on each net, in F, from the Cw lines."""
    totals = {}
    count = 0
    for line in lines:
        words = line.split()
        if not words[0].lower().startswith("cw"):
            continue
        if len(words) != 4:
            raise WiringError(f"can't read wiring capacitor '{line.strip()}'")
        try:
            value = float(words[3])
        except ValueError:
            raise WiringError(f"can't read wiring capacitor '{line.strip()}'") from None
        if not value >= 0:
            raise WiringError(f"wiring capacitor '{line.strip()}' is negative")
        for net in words[1:3]:
            totals[net] = totals.get(net, 0.0) + value
        count += 1
    if count == 0:
        raise WiringError("no wiring capacitors (Cw lines); is this an extracted netlist?")
    return totals


def pair_figures(totals):
    figures = []
    for name, (plus, minus) in PAIRS.items():
        missing = [net for net in (plus, minus) if net not in totals]
        if missing:
            raise WiringError(f"no wiring capacitance on {', '.join(missing)}")
        high, low = max(totals[plus], totals[minus]), min(totals[plus], totals[minus])
        figures.append((f"{name}_wiring_ff", high * 1e15))
        figures.append((f"{name}_wiring_mismatch_pct", 100.0 * (high - low) / (0.5 * (high + low))))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="layout/wiring.py")
    parser.add_argument("netlist")
    parser.add_argument("--cell", default=CELL)
    args = parser.parse_args(argv)
    try:
        path = Path(args.netlist)
        if not path.is_file():
            raise WiringError(f"no such file: {path}")
        totals = net_capacitance(cell_lines(path.read_text(), args.cell))
        figures = pair_figures(totals)
    except (WiringError, OSError, UnicodeDecodeError) as error:
        print(f"wiring: error: {error}", file=sys.stderr)
        return 1

    for net in sorted(totals):
        print(f"net {net}: {totals[net] * 1e15:.2f} fF")
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
