#!/usr/bin/env python3
"""Offset and trim benches: the calibration windows and the offset search as two ngspice runs."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
import gigso_meas  # noqa: E402
import gigso_read  # noqa: E402
import gigso_trim  # noqa: E402

COUNTERS = ROOT / "build" / "cosim" / "gigso_count8.vvp"


class BenchError(Exception):
    pass


def inline(path, netlist_text, seen=()):
    """The deck's lines with its includes read in, less files whose subcircuits the netlist already holds."""
    lines = []
    for line in path.read_text().split("\n"):
        match = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if not match:
            lines.append(line)
            continue
        name = (path.parent / match[1]).resolve()
        if not name.exists():
            raise BenchError(f"{path}: {match[1]} does not exist")
        defined = re.findall(r"(?im)^\.subckt\s+(\S+)", name.read_text())
        held = defined and all(re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s", netlist_text) for cell in defined)
        if name not in seen and not held:
            lines += inline(name, netlist_text, (*seen, name))
    return lines


# Calibration windows and seeded search brackets by process
# Each window opens a few ps above the top arbiter and closes below the bottom
# one, mismatch and the count's spread included. Every window starts on d = 2
# ps modulo 4 ps, so that two-window runs keep REF1 and REF2 on the same grids
# of d at every corner. The slow corner counts the offsets furthest from the
# bisection, so it gets the widest bracket.
class Span:
    def __init__(self, dstart_ps, cycles, bracket_ps, halvings):
        self.dstart_ps = dstart_ps
        self.cycles = cycles
        self.bracket_ps = bracket_ps
        self.halvings = halvings


SPANS = {"ss": Span(50, 26, 12, 6), "ff": Span(46, 24, 6, 5)}
DEFAULT_SPAN = Span(46, 25, 6, 5)

# halvings of the bisection after trim
TRIMMED_HALVINGS = 4

# The deck's first counted race, and a window's length past its counted races
# (the restart race ahead of them and the report after them).
WINDOW_START_NS = 5
WINDOW_EXTRA_NS = 2


def span_for(process):
    return SPANS.get(process, DEFAULT_SPAN)


def specialise(lines, codes=None, windows=None, step_ps=None, seeds_ps=None, high_ps=None, tap_skew=None, span=None,
               sclk_ps=None):
    """The deck's lines with its trim codes, window count, largest step, search seeds, oscillator high time,
    tap-skew runs, window span and counter path set for this run."""
    settings = {}
    if codes is not None:
        settings[".param code0="] = ".param " + " ".join(f"code{k}={code}" for k, code in enumerate(codes))
    if windows is not None:
        settings[".param nwin="] = f".param nwin={windows}"
        settings[".csparam nwin="] = f".csparam nwin={windows}"
    if step_ps is not None:
        settings[".csparam tstep="] = f".csparam tstep={step_ps}p"
    if seeds_ps is not None:
        bracket = span or DEFAULT_SPAN
        settings[".csparam seeded="] = (f".csparam seeded=1 bracket={bracket.bracket_ps}p seedsteps={bracket.halvings} "
                                        + " ".join(f"seed{k}={seed:.3f}p" for k, seed in enumerate(seeds_ps)))
    if high_ps is not None:
        settings[".param thigh="] = f".param thigh={high_ps}p"
    if sclk_ps is not None:
        settings[".param tw="] = f".param tw={WINDOW_START_NS}n tsclk={sclk_ps}p"
    if tap_skew is not None:
        settings[".csparam tapskew="] = f".csparam tapskew={int(tap_skew)}"
    if span is not None and any(line.startswith(".param wlen=") for line in lines):
        length = span.cycles + WINDOW_EXTRA_NS
        settings[".param wlen="] = f".param wlen={length}n ncyc={span.cycles} dstart={span.dstart_ps}p"
        settings[".csparam wlen="] = f".csparam wlen={length}n"

    lines = [line.replace("$ROOT/build/cosim/gigso_count8.vvp", "./counters.vvp") for line in lines]
    return replace_lines(lines, settings)


def replace_lines(lines, settings):
    """The lines with each one that starts with a key of settings replaced by its value; every key must be found."""
    found = set()
    out = []
    for line in lines:
        for start, replacement in settings.items():
            if line.startswith(start):
                line = replacement
                found.add(start)
        out.append(line)
    if missing := [start for start in settings if start not in found]:
        raise BenchError(f"the deck has no line starting {missing[0]}")
    return out


def lost_samples(text, windows, cycles):
    """VALIDs missing from the windows, one sample a cycle expected. A sampler still deciding at the next
    SCLK loses its VALID, and every count across that sample moves by one."""
    found = gigso_meas.read_lines(text, re.compile(r"^w\d+_samples$"))
    lost = 0
    for window in range(windows):
        if f"w{window}_samples" not in found:
            raise BenchError(f"window {window} reported no sample count")
        samples = gigso_meas.as_integer(found, f"w{window}_samples")
        if samples > cycles:
            raise BenchError(f"window {window} counted {samples} samples in {cycles} cycles")
        lost += cycles - samples
    return lost


def edit_cell(netlist_text, cell, lines):
    """The netlist with lines added at the end of one subcircuit."""
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b", netlist_text)
    if not match:
        raise BenchError(f"the netlist has no subcircuit {cell}")
    body = match[0]
    edited = body[:body.rfind("\n") + 1] + "".join(line.strip() + "\n" for line in lines) + body[body.rfind("\n") + 1:]
    return netlist_text[:match.start()] + edited + netlist_text[match.end():]


class Runner:
    """Writes and runs decks in the sign-off run's folder, on the header and cells it was given."""

    def __init__(self):
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.netlist_text = self.netlist.read_text()

        # ngspice lowers the case of the whole .model line, so the compiled
        # counters are linked into the run folder under a lowercase name.
        if not COUNTERS.exists():
            raise BenchError(f"{COUNTERS} is missing: run make rtl first")
        link = self.folder / "counters.vvp"
        link.unlink(missing_ok=True)
        link.symlink_to(COUNTERS)

    def span(self, halvings=None):
        span = span_for(os.environ.get("SIGNOFF_PROCESS", ""))
        halvings = os.environ.get("GIGSO_HALVINGS") or halvings
        if halvings:
            span = Span(span.dstart_ps, span.cycles, span.bracket_ps, int(halvings))
        return span

    def deck(self, bench, codes=None, windows=None, seeds=None, tap_skew=None, halvings=None):
        # GIGSO_STEP_PS overrides the largest transient step (make step-check),
        # GIGSO_HIGH_PS the oscillators' high time in the windows (make release-check),
        # and GIGSO_HALVINGS the number of halvings, so that a check can resolve
        # changes finer than the bisection of the sign-off run.
        step = os.environ.get("GIGSO_STEP_PS")
        high = os.environ.get("GIGSO_HIGH_PS") if bench == "windows.spice" else None
        sclk = os.environ.get("GIGSO_SCLK_PS") if bench == "windows.spice" else None
        span = self.span(halvings)
        lines = specialise(inline(ROOT / "bench" / bench, self.netlist_text), codes, windows, step and float(step), seeds,
                           high and float(high), tap_skew, span, sclk and float(sclk))

        # GIGSO_STROBE_EDIT adds devices to the deck's copy of the strobe, which
        # moves the normal-mode strobe for make strobe-check.
        if edit := os.environ.get("GIGSO_STROBE_EDIT"):
            lines = edit_cell("\n".join(lines), "gigso_strobe", edit.split(";")).split("\n")
        return [lines[0], f".include {self.header}", f".include {self.netlist}", *lines[1:]]

    def run(self, name, lines):
        deck = self.folder / f"{name}.spice"
        deck.write_text("\n".join(lines) + "\n")
        log = self.folder / f"{name}.log"
        with open(log, "w") as handle:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, stdout=handle, stderr=subprocess.STDOUT)
        text = log.read_text()
        failed = re.search(r"(?m)^\s*(Error|ERROR|Fatal)\b.*$|simulation\(s\) aborted|Timestep too small|Message: .*(failed to|cannot open|mismatched).*$", text)
        if done.returncode != 0 or failed:
            raise BenchError(f"ngspice failed on {deck}: {failed[0] if failed else f'exit code {done.returncode}'}")
        return text

    def read_figures(self, tag=""):
        """Undecided zones and read margins of the last windows run, from its raw file."""
        span = self.span()
        windows = gigso_meas.WINDOWS
        length_ns = span.cycles + WINDOW_EXTRA_NS
        starts = [WINDOW_START_NS * 1e-9 + w * length_ns * 1e-9 for w in range(windows)]
        first = [span.dstart_ps + w * 4.0 / windows for w in range(windows)]
        vectors = gigso_read.read_raw(self.folder / f"windows{tag}.raw")
        vdd = float(os.environ["SIGNOFF_VDD"])
        return gigso_read.read_figures(vectors, starts, first, span.cycles, gigso_read.BOUND_V, vdd)

    def offsets(self, codes=None, tag="", windows=None, halvings=None):
        """Windows, then the offset search seeded from their counts. Returns the figures, and the bisection offsets and tap skews as printed.

        In the offsets bench a calibration that gives no counts leaves the count figures out, so that
        their rows fail, and the search runs unseeded for the step figures."""
        counted = self.run(f"windows{tag}", self.deck("windows.spice", codes, windows))
        print(f"lost_samples{tag} = {lost_samples(counted, windows or gigso_meas.WINDOWS, self.span().cycles)}")
        (self.folder / "windows.raw").replace(self.folder / f"windows{tag}.raw")
        try:
            seeds = gigso_meas.count_offsets(counted, windows or gigso_meas.WINDOWS)
        except gigso_meas.MeasurementError as error:
            if windows is not None:
                raise
            print(f"calibration failed: {error}")
            seeds = None
        tap_skew = None if windows is None else False
        text = counted + "\n" + self.run(f"search{tag}", self.deck("search.spice", codes, seeds=seeds, tap_skew=tap_skew,
                                                                             halvings=halvings))
        extra = re.findall(r"(?m)^(bisect\d|tap_skew_code\d) = (\S+)$", text)
        if seeds is None:
            return gigso_meas.bisection_steps(text), extra
        return gigso_meas.offsets(text, windows or gigso_meas.WINDOWS), extra


def offsets_bench(runner):
    figures, extra = runner.offsets()
    for name, value in extra:
        print(f"{name}_ps = {value}")
    for name, value in figures:
        print(gigso_meas.format_figure(name, value))

    # calibration read
    read = runner.read_figures()
    for sampler, (zone, decision, release) in read.items():
        name = f"ref{sampler[1]}" if sampler.startswith("r") else sampler
        print(gigso_meas.format_figure(f"zone{name}_ps", zone))
        print(gigso_meas.format_figure(f"decision_margin{name}_ps", decision))
    print(gigso_meas.format_figure("zone_max_ps", max(zone for zone, _, _ in read.values())))
    print(gigso_meas.format_figure("decision_margin_min_ps", min(decision for _, decision, _ in read.values())))
    print(gigso_meas.format_figure("release_margin_min_ps", min(release for _, _, release in read.values())))

    # trim table from the counts
    # A die the trim cannot reach leaves its reason in place of the table, and the
    # offset figures above still stand.
    counts = [value for name, value in figures if re.fullmatch(r"count\d_ps", name)]
    try:
        if not counts:
            raise gigso_trim.TrimRangeError("the calibration windows gave no counts")
        table = gigso_trim.trim_table_text(gigso_trim.trim_codes(counts, gigso_trim.TRIM_STEPS_PS), 0, "fitted", "offsets bench, four windows")
    except gigso_trim.TrimRangeError as error:
        table = f"no trim table: {error}\n"
    (runner.folder / "trim_table.txt").write_text(table)


def trim_bench(runner):
    # two windows at mid code, start phases 0 and 2 ps
    text = runner.run("mid_code", runner.deck("windows.spice", windows=2))
    print(f"lost_samples_mid_code = {lost_samples(text, 2, runner.span().cycles)}")
    before = gigso_meas.count_offsets(text, windows=2)
    # A code the trim cannot reach is clamped, and the die is measured all the same.
    try:
        codes = gigso_trim.trim_codes(before, gigso_trim.TRIM_STEPS_PS)
        print("clamped = 0")
    except gigso_trim.TrimRangeError as error:
        codes = gigso_trim.trim_codes(before, gigso_trim.TRIM_STEPS_PS, clamp=True)
        print(f"clamped = {str(error).count('needs code')}")
    grid = gigso_trim.target_grid(before)
    for k in range(8):
        print(gigso_meas.format_figure(f"before{k}_ps", before[k]))
        print(f"trim{k} = {codes[k]}")
        print(gigso_meas.format_figure(f"grid{k}_ps", grid[k]))

    # trimmed
    # Four halvings of the +/-6 ps bracket leave 0.75 ps, finer than the 2 ps
    # grid of a two-window count offset, and save a fifth of the search.
    figures, extra = runner.offsets(codes, "_trimmed", windows=2, halvings=TRIMMED_HALVINGS)
    bisect = [float(value) for name, value in extra if name.startswith("bisect")]
    if len(bisect) != 8:
        raise BenchError(f"the trimmed search found {len(bisect)} of 8 offsets")
    for name, value in figures:
        print(gigso_meas.format_figure(f"after_{name}", value))
    for k in range(8):
        print(gigso_meas.format_figure(f"after_bisect{k}_ps", bisect[k]))
        print(gigso_meas.format_figure(f"after_from_grid{k}_ps", bisect[k] - grid[k]))
    print(gigso_meas.format_figure("error_max_ps", dict(figures)["cal_error_max_ps"]))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["offsets", "trim"])
    args = parser.parse_args(argv)
    try:
        runner = Runner()
        {"offsets": offsets_bench, "trim": trim_bench}[args.bench](runner)
    except (BenchError, gigso_meas.MeasurementError, gigso_read.ReadError, gigso_trim.TrimError) as error:
        sys.exit(f"gigso_bench: {error}")


if __name__ == "__main__":
    main()
