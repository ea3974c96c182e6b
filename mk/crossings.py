#!/usr/bin/env python3
"""Corner crossing runs of the block benches and of the signoff benches, and their tables."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

OUT = Path("build/crossings")
CONFIG = "mk/crossings.toml"

# name: process, vdd, temp
CROSSINGS = {
    "tt": ("tt", 1.8, 27),
    "ss_1v62_hot": ("ss", 1.62, 85),
    "ff_1v98_cold": ("ff", 1.98, -40),
    "ff_1v62_hot": ("ff", 1.62, 85),
    "ss_1v98_cold": ("ss", 1.98, -40),
}

# figures shown in the tables, each bench also prints failed_checks
FIGURES = {
    "arbiter_tb": ["offset_ps", "tau_ps", "resolve_1ps_ps", "metastable_qa", "output_min_v"],
    "tree_tb": ["delay_rise_ps", "delay_fall_ps", "edge_rise_ps", "idle_delay_ps", "skew_ps", "spine_pd_max_v", "pd_na_pins_high"],
    "sampler_tb": ["decision_errors", "ref_errors", "clk_q90_rise_ps", "clk_rdy_ps", "ref_rdy_min_v", "part_end4_v", "pd_main_na"],
    "refmux_tb": ["select_errors", "q_to_ref_ps", "calen_rise_ps", "calen_pd_v", "run_pd_v", "pd_na"],
    "sampler_tie_tb": ["split2", "ready2", "undecided", "early_ready"],
    "strobe_tb": ["fired_pair1", "fired_cal", "fired_ref_cal", "valid_edges", "delay_pair1_ps", "delay_sclk_ps", "valid_rise_ps", "pd_na_pins_high"],
    "core": ["bisect0", "bisect7", "ref_zero_ps", "step_min_ps", "step_max_ps"],
    "function": ["code_errors"],
}

# spec rows of the crossing configuration, for the works column
LIMITS = {"core": ("step_min_ps", 6), "function": ("code_errors", 0)}

FATAL = re.compile(r"^Error(?!: measure)|Simulation interrupted|Too few parameters|timestep too small"
                   r"|no simulations run|could not find|unknown subckt|[Ff]atal", re.M)
OP_TROUBLE = re.compile(r"gmin stepping failed|source stepping failed|Transient op started", re.I)
FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)$", re.M | re.I)


def fail(message):
    print(f"crossings: {message}", file=sys.stderr)
    sys.exit(1)


def number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if value == value and abs(value) != float("inf") else None


def make_deck(bench, crossing):
    process, vdd, temp = CROSSINGS[crossing]
    text = Path(f"bench/blocks/{bench}.spice").read_text()
    swaps = [
        (r"^(\.lib \S+sky130\.lib\.spice) tt$", rf"\1 {process}"),
        (r"^\.temp 27$", f".temp {temp}"),
        (r"^\.param vsup=1\.8$", f".param vsup={vdd}"),
    ]
    for pattern, replacement in swaps:
        text, count = re.subn(pattern, replacement, text, flags=re.M)
        if count != 1:
            fail(f"{bench}: expected one line matching {pattern}, found {count}")
    if "set num_threads=1" not in text:
        text = text.replace(".control\n", ".control\nset num_threads=1\n", 1)
    deck = OUT / f"{bench}.{crossing}.spice"
    deck.write_text(text)
    return deck


def run_block(job):
    bench, crossing = job.split(":")
    if bench not in FIGURES or crossing not in CROSSINGS:
        fail(f"unknown run {job}")
    OUT.mkdir(parents=True, exist_ok=True)
    deck = make_deck(bench, crossing)
    log = OUT / f"{bench}.{crossing}.log"

    # decks include spice/... by relative path, so ngspice starts in the project root
    with log.open("w") as handle:
        try:
            status = subprocess.run(["ngspice", "-b", str(deck)], stdout=handle, stderr=subprocess.STDOUT,
                                    timeout=1200).returncode
        except subprocess.TimeoutExpired:
            status = "time-out"
    text = log.read_text(errors="replace")

    problems = []
    if status != 0:
        problems.append(f"ngspice exit {status}")
    problems += sorted(set(line.strip() for line in FATAL.findall(text)))
    figures = {name: number(value) for name, value in FIGURE.findall(text)}
    for name in FIGURES[bench] + ["failed_checks"]:
        if figures.get(name) is None:
            problems.append(f"no figure {name}")
    result = {
        "bench": bench, "crossing": crossing, "figures": figures, "problems": problems,
        "failed_measures": len(re.findall(r"failed!$", text, re.M)),
        "op_trouble": bool(OP_TROUBLE.search(text)),
        "command": f"python3 mk/crossings.py block {job}",
    }
    (OUT / f"{bench}.{crossing}.json").write_text(json.dumps(result, indent=1))
    state = "error" if problems else ("works" if figures["failed_checks"] == 0 else "fails its checks")
    print(f"{bench} {crossing}: {state}")
    if problems:
        fail(f"{bench} at {crossing} did not run: {'; '.join(problems)}, see {log}")


def run_signoff(bench, corners, jobs):
    OUT.mkdir(parents=True, exist_ok=True)
    command = [os.environ.get("SIGNOFF", "signoff"), "sim", CONFIG, bench, "--corner", ",".join(corners),
               "-j", str(jobs)]
    log = OUT / f"{bench}.signoff.log"
    with log.open("w") as handle:
        # exit 1 also means an unmet row, which is recorded, so the summary and the run folders decide
        subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT)
    read_signoff(bench, corners)


def read_signoff(bench, corners):
    text = (OUT / f"{bench}.signoff.log").read_text(errors="replace")
    name = Path(CONFIG).stem
    broken = []
    for corner in corners:
        problems = []
        summary = re.search(rf"^{bench} {corner}: (.*)$", text, re.M)
        if not summary:
            problems.append("no summary line")
        elif "failed" in summary.group(1):
            problems.append(summary.group(1))

        # the summary line is cut short, so the figures come from the run and its post script
        folder = Path(f"build/signoff/{name}.sim.{bench}/spec/{bench}/{corner}")
        figures = {}
        for part in ("run.log", "post.log"):
            if (folder / part).exists():
                figures.update({key: number(value) for key, value in FIGURE.findall((folder / part).read_text(errors="replace"))})
        for figure in FIGURES[bench]:
            if figures.get(figure) is None:
                problems.append(f"no figure {figure}")
        result = {"bench": bench, "crossing": corner, "figures": figures, "problems": problems,
                  "command": f"signoff sim {CONFIG} {bench} --corner {corner}"}
        (OUT / f"{bench}.{corner}.json").write_text(json.dumps(result, indent=1))
        print(f"{bench} {corner}: {'error' if problems else 'ran'}")
        if problems:
            broken.append(f"{corner}: {'; '.join(problems)}")
    if broken:
        fail(f"{bench} did not run at {', '.join(broken)}, see {OUT / (bench + '.signoff.log')}")


def works(bench, figures):
    if bench in LIMITS:
        name, limit = LIMITS[bench]
        value = figures.get(name)
        return value is not None and (value >= limit if bench == "core" else value <= limit)
    return figures.get("failed_checks") == 0


def show(value):
    if value is None:
        return "none"
    return f"{value:.4g}"


def table():
    lines = []
    for bench, names in FIGURES.items():
        lines += [f"### {bench}", "", "| crossing | " + " | ".join(names + ["failed_checks"] * (bench not in LIMITS))
                  + " | works |", "|---" * (len(names) + 2 + (bench not in LIMITS)) + "|"]
        for crossing in CROSSINGS:
            path = OUT / f"{bench}.{crossing}.json"
            if not path.exists():
                continue
            result = json.loads(path.read_text())
            figures = result["figures"]
            cells = [show(figures.get(name)) for name in names + ["failed_checks"] * (bench not in LIMITS)]
            verdict = "no result" if result["problems"] else ("yes" if works(bench, figures) else "no")
            lines.append(f"| {crossing} | " + " | ".join(cells) + f" | {verdict} |")
        lines.append("")
    print("\n".join(lines))


def main():
    if len(sys.argv) >= 3 and sys.argv[1] == "block":
        for job in sys.argv[2:]:
            run_block(job)
    elif len(sys.argv) >= 4 and sys.argv[1] == "signoff":
        corners = sys.argv[3:]
        run_signoff(sys.argv[2], corners, min(4, len(corners)))
    elif sys.argv[1:] == ["table"]:
        table()
    else:
        fail("usage: crossings.py block BENCH:CROSSING ... | signoff BENCH CORNER ... | table")


if __name__ == "__main__":
    main()
