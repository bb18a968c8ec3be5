#!/usr/bin/env python3
"""Mismatch shares of the untrimmed output"""

import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Groups of devices, by subcircuit and instance name. A group's mismatch is
# taken out by a huge `mult` on its kit devices, which the kit's models use
# only to scale the mismatch draw. A stack is a subcircuit of its own, so a
# group names the stack's subcircuit to reach the devices inside it.
GROUPS = {
    "ptat": [("kusmo_ptat", r"x.*"), ("kusmo_ptat_ip", r"x.*"), ("kusmo_ptat_vbn", r"x.*")],
    "ptat_mirror": [("kusmo_ptat_ip", r"x.*")],
    "ptat_pair": [("kusmo_ptat_vbn", r"x.*")],
    "sq": [("kusmo_rf", r"x.*"), ("kusmo_rf_ip", r"x.*"), ("kusmo_rf_fm", r"x.*"),
           ("kusmo_sq", r"xm.*"), ("kusmo_sq_ip", r"x.*"), ("kusmo_sq_fm", r"x.*"), ("kusmo_sq_vbd", r"x.*")],
    "extractor": [("kusmo_vtx", r"xm(b|a)[a-z]+")],
    "extractor_bias": [("kusmo_vtx", r"xm(p|q|n)[a-z]+")],
    "w_device": [("kusmo_wip", r"xm(w|c)[a-z]*")],
    "w_mirror": [("kusmo_wip", r"xm(p|n)[a-z]+|xrk.*")],
    "ada": [("kusmo_ada", r"x.*")],
    "iq_copies": [("kusmo_vtx", r"xmq[pna][a-z]+"), ("kusmo_ada", r"xmq[dc][a-z]")],
    "ada_pair": [("kusmo_ada", r"xma[a-d]{1,2}|xmb[a-z]{2}")],
    "ada_load": [("kusmo_ada", r"xml[ab][a-z]")],
    "ada_sinks": [("kusmo_ada", r"xm(t|k)[0-9][a-z]+")],
    "slope": [("kusmo_slope", r"x.*"), ("kusmo_slope_ip", r"x.*"), ("kusmo_slope_vbd", r"x.*")],
    "level": [("kusmo_level", r"x.*")],
    "buffer": [("kusmo_buf", r"x.*"), ("kusmo_buf_ip", r"x.*")],
}

NO_MISMATCH = "mult=1e12"
T_HOT = 125


class ShareError(RuntimeError):
    """A run failed or printed no reading."""


def model_of(fields):
    """The model or subcircuit that an instance line names."""
    names = [field for field in fields[1:] if "=" not in field]
    return names[-1].lower() if names else ""


def without_mismatch(netlist, rules):
    """Return `netlist` with `mult` added on the kit devices that `rules` select.

    `rules` is a list of (subcircuit, instance pattern). Instances of the
    project's own subcircuits are left alone. Raises ShareError when a rule
    selects no kit device, because a misspelt group would read as no share.
    """
    lines = netlist.splitlines()
    counts = [0] * len(rules)
    current = None
    for index, line in enumerate(lines):
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            current = fields[1].lower()
            continue
        if keyword == ".ends":
            current = None
            continue
        if not model_of(fields).startswith("sky130_fd_pr__"):
            continue
        for number, (cell, pattern) in enumerate(rules):
            if current == cell and re.fullmatch(pattern, keyword):
                lines[index] = f"{line} {NO_MISMATCH}"
                counts[number] += 1
                break
    for (cell, pattern), count in zip(rules, counts):
        if count == 0:
            raise ShareError(f"no instance of {cell} matches {pattern!r}")
    return "\n".join(lines) + "\n"


def deck_text(header, netlist):
    """Whole reference at the nominal codes, read at 27 C and at the hot end."""
    return f"""mismatch share
.include {header}
.include {netlist}
.include {os.path.join(ROOT, 'ip', 'kusmo.spice')}
vdd vdd 0 {{vdd}}
vhi hi 0 {{vdd}}
rl5 hi l5 1k
rl4 0 l4 1k
rl3 0 l3 1k
rl2 0 l2 1k
rl1 0 l1 1k
rl0 0 l0 1k
rs3 hi s3 1k
rs2 0 s2 1k
rs1 0 s1 1k
rs0 0 s0 1k
xdut vdd 0 vref l5 l4 l3 l2 l1 l0 s3 s2 s1 s0 kusmo
cload vref 0 10p
.nodeset v(xdut.vbn)=0.45
.control
set num_threads=1
dc temp 27 27 1
let room = v(vref)
echo "room_v = $&room"
dc temp {T_HOT} {T_HOT} 1
let hot = v(vref)
echo "hot_v = $&hot"
.endc
.end
"""


def parse_reading(text, name):
    """The number printed as `name = value`, or ShareError."""
    found = re.findall(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise ShareError(f"{name}: {len(found)} readings in the log")
    try:
        value = float(found[0])
    except ValueError:
        raise ShareError(f"{name}: not a number: {found[0]!r}") from None
    if not math.isfinite(value):
        raise ShareError(f"{name}: not finite: {found[0]!r}")
    return value


def run(folder, header, netlist_text, label):
    """Simulate one variant and return (V at 27 C, V at the hot end)."""
    netlist = os.path.join(folder, f"cells_{label}.spice")
    deck = os.path.join(folder, f"share_{label}.sp")
    with open(netlist, "w") as handle:
        handle.write(netlist_text)
    with open(deck, "w") as handle:
        handle.write(deck_text(header, netlist))
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"share_{label}.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or re.search(r"error|no convergence|singular", log, re.IGNORECASE):
        raise ShareError(f"{label}: ngspice failed, see share_{label}.log")
    return parse_reading(log, "room_v"), parse_reading(log, "hot_v")


def main():
    chosen = sys.argv[1:] or list(GROUPS)
    unknown = [group for group in chosen if group not in GROUPS]
    if unknown:
        raise SystemExit(f"error: unknown group {', '.join(unknown)}; groups are {', '.join(GROUPS)}")
    header, netlist, folder = (os.environ.get(key) for key in
                               ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    if not header or not netlist or not folder:
        raise SystemExit("error: SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set")
    with open(netlist) as handle:
        text = handle.read()

    print("running every device with its mismatch", file=sys.stderr)
    room, hot = run(folder, header, text, "all")
    print(f"vref_v = {room:.6f}")
    print(f"chord_mv = {(hot - room) * 1e3:.5f}")

    # each group's part of this draw: the change when its mismatch alone is taken out
    for group in chosen:
        rules = GROUPS[group]
        print(f"running without the mismatch of {group}", file=sys.stderr)
        room_g, hot_g = run(folder, header, without_mismatch(text, rules), group)
        print(f"{group}_mv = {(room - room_g) * 1e3:.5f}")
        print(f"{group}_chord_mv = {((hot - room) - (hot_g - room_g)) * 1e3:.5f}")


if __name__ == "__main__":
    try:
        main()
    except ShareError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
