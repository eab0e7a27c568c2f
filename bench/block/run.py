#!/usr/bin/env python3
"""Run the block testbenches at the locked corners."""

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent

# Transistor process, supply, temperature and passives of each locked corner
CORNERS = {"tt": ("tt", 3.3, 27, "nom"), "ss_cold": ("ss", 3.0, -40, "high"), "ff_hot": ("ff", 3.6, 125, "low")}
PASSIVES = {"nom": "typical", "high": "high", "low": "low"}
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(-?[\d.]+(?:e[-+]?\d+)?)\s*$")


def models(library, section, passive):
    """A section of the kit's model library written out, with its passives moved to the corner's.

    The kit pairs its passive corners only with typical transistors, so they are swapped in here.
    """
    body = re.search(rf"(?ms)^\.lib {section}[ \t]*$(.*?)^\.endl", library.read_text())
    if not body:
        raise SystemExit(f"run: {library} has no section {section}")
    lines = []
    for line in body[1].strip().split("\n"):
        if line.startswith(".include "):
            line = f".include {library.parent / line.split()[1]}"
        lines.append(line.replace("res_nom", f"res_{passive}").replace("cap_nom", f"cap_{passive}")
                     .replace("res_typical__cap_typical", f"res_{PASSIVES[passive]}__cap_{PASSIVES[passive]}"))
    return "\n".join(lines)


def prepare(deck, corner, seed):
    """The deck's text at a corner: its model section, temperature, supply and seed replaced."""
    process, supply, temperature, passive = CORNERS[corner]
    text = deck.read_text()
    section = process + "_mm" if seed else process
    text, libs = re.subn(r"(?m)^\.lib\s+(\S+)\s+\w+\s*$", lambda match: models(Path(match[1]), section, passive), text)
    text, temps = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temperature}", text)
    text, supplies = re.subn(r"(?m)^\.param\s+(vsupply|vdd)\s*=\s*\S+", lambda match: f".param {match[1]}={supply}", text)
    if (libs, temps, supplies) != (1, 1, 1):
        raise SystemExit(f"run: {deck.name} needs one .lib, one .temp and one supply .param")
    if seed:
        text, seeds = re.subn(r"(?m)^\.option\s+seed\s*=\s*\d+", f".option seed={seed}", text)
        if seeds != 1:
            raise SystemExit(f"run: {deck.name} is a mismatch bench with no .option seed line")
    return re.sub(r"(?m)^(\.include\s+)(\S+)", lambda match: match[1] + str((deck.parent / match[2]).resolve()), text)


def run(deck, corner, seed=0):
    folder = ROOT / "build" / "blocks" / deck.stem / (f"{corner}_seed{seed}" if seed else corner)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / deck.name).write_text(prepare(deck, corner, seed))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    values = {match[1]: float(match[2]) for match in map(VALUE.match, done.stdout.split("\n")) if match}

    # A deck flags its own failed measures as a figure named failed or failed_measures
    flagged = any(values.get(name, 0) for name in ("failed", "failed_measures"))
    failed = done.returncode != 0 or flagged or re.search(r"(?mi)^\s*error\b|failed!|=\s*failed\s*$", done.stdout)
    return folder, values, bool(failed)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("decks", nargs="*", help="block benches (default: every one)")
    parser.add_argument("--corner", default="tt,ss_cold,ff_hot")
    parser.add_argument("--seeds", type=int, default=20, help="samples for the *_mc benches, at tt")
    args = parser.parse_args()
    decks = [Path(deck).resolve() for deck in args.decks] or sorted(HERE.glob("*.sp"))
    jobs = []
    for deck in decks:
        if deck.stem.endswith("_mc"):
            jobs += [(deck, "tt", seed) for seed in range(1, args.seeds + 1)]
        else:
            jobs += [(deck, corner, 0) for corner in args.corner.split(",")]
    bad = 0
    with ThreadPoolExecutor(max_workers=4) as pool:
        for (deck, corner, seed), (folder, values, failed) in zip(jobs, pool.map(lambda job: run(*job), jobs)):
            where = f"{deck.stem} {corner}" + (f" seed {seed}" if seed else "")
            shown = " ".join(f"{name}={value:.5g}" for name, value in values.items())
            print(f"{'FAIL' if failed else 'ran '} {where}: {shown or 'no figures'} ({folder.relative_to(ROOT)})")
            bad += failed
    print(f"run: {len(jobs) - bad} runs finished, {bad} failed")
    sys.exit(1 if bad else 0)


if __name__ == "__main__":
    main()
