#!/usr/bin/env python3
"""Core isolation runs with the area draw split by model group."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT_MODEL = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_hbt_mod_mismatch.lib"
OUTPUT = ROOT / "build" / "isolation"
WINDOW = ["--start", "60", "--periods", "36"]

# model parameters that the kit scales with the emitter area, by group
GROUPS = {
    "sat": ["is", "ibei", "iben", "ibci", "ibcn", "isp", "ibcip", "ibcnp", "ibeip", "ibenp"],
    "knee": ["ikf", "ikr", "ikp", "itf"],
    "cbe": ["cje", "cbeo"],
    "cbc": ["cjc", "cjep", "cbco"],
    "ccs": ["cjcp"],
    "res": ["re", "rcx", "rci", "rbx", "rbi", "rbp", "rs"],
    "thermal": ["cth", "rth"],
}
DIVIDED = {"re", "rcx", "rci", "rbx", "rbi", "rbp", "rs", "rth"}
CORE_DEVICE = re.compile(r"^(X\w+) (col_[ab]) (base_[ab]) gnd gnd npn13g2 (.*)$", re.IGNORECASE)


def progress(message):
    print(f"core_isolation: {message}", flush=True)


def split_model(kit_text):
    """Return the kit's npn13G2 as npn13g2_split, with no draw and one area factor a group."""
    start = kit_text.index(".subckt npn13G2 c b e bn")
    end = kit_text.index(".ends npn13G2", start) + len(".ends npn13G2")
    body = kit_text[start:end]
    factor = {name: f"a_{group}" for group, names in GROUPS.items() for name in names}
    lines, scaled = [], []
    for line in body.splitlines():
        match = re.match(r"^\+ (\w+) = '?([^']*)'?\s*$", line)
        if match and match.group(1) in factor:
            name, value = match.groups()
            operator = "/" if name in DIVIDED else "*"
            line = f"+ {name} = '({value}){operator}{factor[name]}'"
            scaled.append(name)
        lines.append(line)
    text = "\n".join(lines)
    if sorted(scaled) != sorted(factor):
        raise ValueError("the kit's npn13G2 card does not hold every scaled parameter once")
    text = re.sub(r"\.param qarea=.*\n", "", text)
    text = text.replace("area=qarea", "area=1").replace("npn13G2_NX_vbic", "npn13g2_split_vbic")
    text = text.replace("+mm_ok=1", "+mm_ok=1 " + " ".join(f"a_{group}=1" for group in GROUPS))
    return text.replace(".subckt npn13G2 ", ".subckt npn13g2_split ").replace(".ends npn13G2", ".ends npn13g2_split")


def core_variant(core_text, areas, groups, only, model_path):
    """Return the extracted core with ammeters and a split twin of every device.

    The kit's instances stay in the netlist, idle with every terminal on ground, because
    turning a draw off with mm_ok=0 shifts every later draw of the deck.
    """
    lines = [f".include {model_path}"]
    for line in core_text.splitlines():
        match = CORE_DEVICE.match(line)
        if not match:
            lines.append(line)
            if line.lower().startswith(".subckt tripler_core"):
                lines += ["vca col_a col_a_dev 0", "vcb col_b col_b_dev 0"]
            continue
        name, collector, base, rest = match.groups()
        area = areas[name.upper()]
        drawn = only is None or name.upper() == only.upper()
        factors = " ".join(f"a_{group}={area if drawn else 1:.9g}" for group in groups)
        lines.append(f"XS{name[1:]} {collector}_dev {base} gnd gnd npn13g2_split {rest} {factors}")
        lines.append(f"{name} gnd gnd gnd gnd npn13g2 {rest}")
    return "\n".join(lines) + "\n"


def read_areas(folder):
    """Return the core's area draws of a run folder, read by ngspice itself."""
    deck = (folder / "run.sp").read_text()
    cells = (folder / "cells.spice").read_text()
    core = cells[cells.index(".subckt tripler_core"):cells.index(".ends tripler_core")]
    names = [match.group(1).upper() for match in map(CORE_DEVICE.match, core.splitlines()) if match]
    control = "".join(f"print @q.xdut.xcore.{name.lower()}.qnpn13g2[area]\n" for name in names)
    (folder / "areas.sp").write_text(deck[:deck.index(".control")] + f".control\n{control}.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", "areas.sp"], cwd=folder, capture_output=True, text=True)
    areas = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^@q\.xdut\.xcore\.(\w+)\.qnpn13g2\[area\] = (\S+)$", line.strip())
        if match:
            areas[match.group(1).upper()] = float(match.group(2))
    if sorted(areas) != sorted(names):
        raise ValueError(f"{folder}: read the areas of {sorted(areas)}, expected {sorted(names)}")
    return areas


def run(arguments):
    template = Path(arguments.template).resolve()
    if arguments.groups in ("all", "none"):
        groups = list(GROUPS) if arguments.groups == "all" else []
    else:
        groups = arguments.groups.split(",")
    unknown = [group for group in groups if group not in GROUPS]
    if unknown:
        raise ValueError(f"unknown groups {unknown}, known: {list(GROUPS)}")
    label = arguments.name or f"{arguments.groups or 'none'}{'_' + arguments.only if arguments.only else ''}"
    folder = OUTPUT / f"{label}_{arguments.fin}_c{arguments.code}"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)

    # copy the run folder and its start-up file
    for item in template.iterdir():
        if item.name in ("run.sp", "cells.spice") or item.name.startswith("cosim"):
            shutil.copy(item, folder / item.name)
    shutil.copy(template.parents[2] / "spice" / ".spiceinit", folder / ".spiceinit")
    areas = read_areas(folder)
    progress("areas " + " ".join(f"{name} {value:.4f}" for name, value in sorted(areas.items())))

    # write the split model and the core variant
    model_path = OUTPUT / "npn13g2_split.lib"
    model_path.write_text(split_model(KIT_MODEL.read_text(encoding="latin-1")) + "\n")
    cells = (folder / "cells.spice").read_text()
    start, end = cells.index(".subckt tripler_core"), cells.index(".ends tripler_core")
    cells = cells[:start] + core_variant(cells[start:end], areas, groups, arguments.only, model_path) + cells[end:]
    for pair in arguments.replace:
        old, new = pair.split("|")
        if cells.count(old) != 1:
            raise ValueError(f"{old!r} occurs {cells.count(old)} times in the cell list, not once")
        cells = cells.replace(old, new)
    (folder / "cells.spice").write_text(cells)

    # put in the probe deck's control block, code and frequency
    deck = (folder / "run.sp").read_text()
    probe = (ROOT / "benches" / "core_halves.sp").read_text()
    deck = deck[:deck.index(".control")] + probe[probe.index(".control"):]
    deck = re.sub(r"(\.param[^\n]*\bfin=)\S+", rf"\g<1>{arguments.fin}", deck)
    deck = re.sub(r"(\.param[^\n]*\btrim_code=)\S+", rf"\g<1>{arguments.code}", deck)
    (folder / "run.sp").write_text(deck)

    # simulate and measure
    progress(f"simulating in {folder}")
    with open(folder / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise RuntimeError(f"ngspice failed with status {status}, see {folder / 'run.log'}")
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_FIN=arguments.fin)
    post = subprocess.run([sys.executable, str(ROOT / "benches" / "post_core_halves.py")] + WINDOW,
                          env=environment, capture_output=True, text=True)
    (folder / "post.log").write_text(post.stdout + post.stderr)
    if post.returncode != 0:
        raise RuntimeError(f"post failed: {post.stderr.strip()}")
    print(post.stdout, end="")


def read_figures(folder):
    """Return the figures of a finished run folder as a dict."""
    path = Path(folder) / "post.log"
    figures = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    needed = ["out_h2_re_mv", "out_h2_im_mv", "out_h3_mv", "i0_a_ma", "i0_b_ma"]
    missing = [name for name in needed if name not in figures]
    if missing:
        raise ValueError(f"{path}: missing figures {missing}")
    return figures


def trim_split(low, high, code_low, code_high):
    """Return the balance code, the H2 null code and the floor in dB from runs at two codes.

    H2 at the output is taken as linear in the code. The null is where its part along the
    trim's direction crosses zero, and the floor is H3 over the part at right angles to it.
    """
    if code_high == code_low:
        raise ValueError("the two runs must be at different codes")
    step = code_high - code_low
    h2_low = complex(low["out_h2_re_mv"], low["out_h2_im_mv"])
    h2_high = complex(high["out_h2_re_mv"], high["out_h2_im_mv"])
    slope = (h2_high - h2_low) / step
    if abs(slope) == 0:
        raise ValueError("H2 does not move with the code")
    ratio = h2_high / slope
    null = code_high - ratio.real
    across = abs(ratio.imag * slope)
    floor = math.inf if across == 0 else 20 * math.log10(high["out_h3_mv"] / across)
    balance_low = low["i0_a_ma"] - low["i0_b_ma"]
    balance_high = high["i0_a_ma"] - high["i0_b_ma"]
    if balance_high == balance_low:
        raise ValueError("the current balance does not move with the code")
    balance = code_high - balance_high * step / (balance_high - balance_low)
    return balance, null, floor


def table(arguments):
    low, high = (read_figures(folder) for folder in arguments.folders)
    balance, null, floor = trim_split(low, high, arguments.codes[0], arguments.codes[1])
    print(f"balance = {balance:.6g}")
    print(f"null = {null:.6g}")
    print(f"floor_db = {floor:.6g}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    run_parser = commands.add_parser("run", help="simulate one variant at one code")
    run_parser.add_argument("--template", required=True,
                            help="a run folder of h2_vs_code from signoff sim, with mismatch")
    run_parser.add_argument("--code", required=True)
    run_parser.add_argument("--fin", default="10e9")
    run_parser.add_argument("--groups", default="all",
                            help=f"groups set to each instance's draw: all, none, or from {','.join(GROUPS)}")
    run_parser.add_argument("--only", help="the one instance that keeps its draw")
    run_parser.add_argument("--name", help="folder label")
    run_parser.add_argument("--replace", action="append", default=[], metavar="OLD|NEW",
                            help="a line edit of the cell list")
    table_parser = commands.add_parser("table", help="balance, null and floor from two codes")
    table_parser.add_argument("--codes", type=float, nargs=2, required=True)
    table_parser.add_argument("folders", nargs=2)
    arguments = parser.parse_args()
    try:
        run(arguments) if arguments.command == "run" else table(arguments)
    except (ValueError, OSError, RuntimeError) as error:
        print(f"core_isolation: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
