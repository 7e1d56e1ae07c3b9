"""Share of each device group in the one-state output noise; writes doc/noise_contributions.md."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

CONFIG = "signoff/datrix.toml"
OUTPUT = Path("doc/noise_contributions.md")

# extracted core: devices are single fingers named X0, X1, ..., so each is
# grouped by its model and its nets
CORE_ROLES = [
    ("RF pair devices", "sg13_lv_nmos", {"rfg_p", "rfg_n"}),
    ("quad devices", "sg13_lv_nmos", {"log_p", "log_n"}),
    ("tail", "sg13_lv_nmos", {"vtail"}),
    ("bleed PMOS", "sg13_lv_pmos", {"vbleed"}),
    ("degeneration resistors", "rppd", {"xgm_tail"}),
    ("load resistors", "rppd", {"out_p", "out_n"}),
    ("bleed degeneration resistors", "rppd", {"xbleed_s_p", "xbleed_s_n"}),
    ("pair dummies", "sg13_lv_nmos", {"vss"}),
]

# schematic blocks, and the core where it is simulated from its schematic;
# first match wins, so the narrower patterns come first
GROUPS = [
    ("RF pair devices", r"\.xcore\.xgm\.xm[12]\."),
    ("degeneration resistors", r"\.xcore\.xgm\.xrs"),
    ("tail", r"\.xcore\.xgm\.xmt"),
    ("bleed PMOS", r"\.xcore\.xbleed\.xm"),
    ("bleed degeneration resistors", r"\.xcore\.xbleed\.xr"),
    ("quad devices", r"\.xcore\.xquad\."),
    ("load resistors", r"\.xcore\.xload\."),
    ("RF port terminations", r"\.xrf\.xrt"),
    ("RF port gate-bias resistors and coupling", r"\.xrf\."),
    ("LO port", r"\.xlo\."),
    ("common-mode loop", r"\.xcmfb\."),
    ("bias block", r"\.xbias\."),
    ("source resistors (290 K)", r"^r\.?rs[pn]$|^rs[pn]$"),
    ("LO source resistors", r"^r\.?rl[pn]$|^rl[pn]$"),
]


def run_bench(corner):
    subprocess.run(
        ["signoff", "sim", CONFIG, "noise", "--corner", corner],
        check=False,
        capture_output=True,
    )
    folder = Path(f"build/signoff/datrix.sim.noise/spec/noise/{corner}")
    deck = folder / "one_state.sp"
    if not deck.is_file():
        sys.exit(f"noise_contributions: {deck} was not written; the noise bench did not run")
    return folder


def summary_deck(text):
    # one summary point, so ngspice lists every noise source of every device
    text, count = re.subn(
        r"^noise (.*) lin 1 (\S+) (\S+)$", r"noise \1 lin 1 \2 \3 1", text, flags=re.M
    )
    if count != 1:
        sys.exit("noise_contributions: the one-state deck has no single noise line")
    text = re.sub(r"^print density > .*$", "print all > contributions.txt", text, flags=re.M)
    return re.sub(r'\.include "([^"]*/)?([^"/]+)"', r'.include "\2"', text)


def device_totals(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"(onoise_.+?) = (\S+)$", line.strip())
        if match and match.group(1) != "onoise_spectrum":
            values[match.group(1)[len("onoise_"):]] = float(match.group(2))
    if not values:
        sys.exit("noise_contributions: no device noise in the summary")

    # each device prints its total and then its sources under longer names
    def is_part(name):
        return any(
            name != other and (name.startswith(other + "_") or name.startswith(other + " "))
            for other in values
        )

    return {name: value for name, value in values.items() if not is_part(name)}


def core_devices(netlist):
    """Role of each device of an extracted core, by instance name in lower case."""
    roles = {}
    inside = False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == "core"
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside or not words[0].lower().startswith("x"):
            continue
        model = next((word for word in words[1:] if "=" not in word and word in
                      ("sg13_lv_nmos", "sg13_lv_pmos", "rppd")), None)
        if model is None:
            continue
        nets = words[1:words.index(model)]
        # gate first for a MOS, both ends for a resistor
        looked_at = {nets[1]} if model != "rppd" else set(nets[:2])
        for label, role_model, role_nets in CORE_ROLES:
            if model == role_model and looked_at & role_nets:
                roles[words[0].lower()] = label
                break
        else:
            sys.exit(f"noise_contributions: no role for core device {words[0]}")
    return roles


def group_shares(totals, roles):
    shares = {}
    for name, density in totals.items():
        device = re.sub(r"^[a-z]\.", "", name)
        extracted = re.search(r"\.xcore\.(x\d+)\.", "." + device)
        if extracted and extracted.group(1) in roles:
            label = roles[extracted.group(1)]
        else:
            for label, pattern in GROUPS:
                if re.search(pattern, "." + device) or re.search(pattern, device):
                    break
            else:
                label = "other"
        shares[label] = shares.get(label, 0.0) + density**2
    total = sum(shares.values())
    return total, {label: power / total for label, power in shares.items()}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="ss_hot")
    args = parser.parse_args()

    folder = run_bench(args.corner)
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    with tempfile.TemporaryDirectory() as scratch:
        scratch = Path(scratch)
        for name in ("header.spice", "cells.spice"):
            shutil.copy(folder / name, scratch / name)
        (scratch / "deck.sp").write_text(summary_deck((folder / "one_state.sp").read_text()))
        (scratch / ".spiceinit").write_text(kit.read_text() + "\nset num_threads=1\n")
        done = subprocess.run(
            ["ngspice", "-b", "deck.sp"],
            cwd=scratch,
            env=dict(os.environ, PDK="ihp-sg13g2"),
            capture_output=True,
            text=True,
            timeout=600,
        )
        if done.returncode != 0 or not (scratch / "contributions.txt").is_file():
            sys.exit(f"noise_contributions: ngspice failed\n{done.stdout[-2000:]}")
        roles = core_devices(folder / "cells.spice")
        total, shares = group_shares(device_totals(scratch / "contributions.txt"), roles)

    netlist_kind = "core extracted, other blocks schematic" if roles else "schematic transistors"
    lines = [
        "# Noise contributions",
        "",
        f"Generated by `make noise-contributions` (scripts/noise_contributions.py) from the one-state",
        f"deck of the noise bench at {args.corner} ({netlist_kind}), with per-device noise",
        "summaries. Shares are of the output noise power at 5.1 GHz with the quad held in one state.",
        "",
        f"Output noise density: {total ** 0.5 * 1e9:.3f} nV/sqrt(Hz).",
        "",
        "| Source | Share |",
        "|---|---|",
    ]
    for label, share in sorted(shares.items(), key=lambda item: -item[1]):
        lines.append(f"| {label} | {100 * share:.1f}% |")
    OUTPUT.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
