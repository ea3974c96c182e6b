#!/usr/bin/env python3
"""Calibration read figures from a windows run: undecided zones, decision margins and read-to-release margins."""

import numpy as np

ARBITERS = 8
SAMPLERS = ["0", "1", "2", "3", "4", "5", "6", "7", "r1", "r2"]

# A sampler input difference below this bound at the clock counts as undecided:
# the sampler's tie-break (60 to 110 mV with both inputs between 1.2 and 1.6 V
# over the corners) plus three sigma of its random offset (81.5 mV sigma, 30
# mismatch samples at tt), from bench/blocks/sampler_offset_tb.spice.
BOUND_V = 0.35


class ReadError(Exception):
    pass


def read_raw(path):
    """Vectors of an ngspice binary raw file, by lowercase name."""
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise ReadError(f"{path}: no binary section")
    header = data[:marker].decode("ascii", "replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                names.append(parts[1].lower())
                continue
            in_variables = False
        key, _, value = line.partition(":")
        if key == "Variables":
            in_variables = True
        else:
            fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise ReadError(f"{path}: header has no variable or point count") from None
    if "complex" in fields.get("Flags", ""):
        raise ReadError(f"{path}: complex data")
    if len(names) != count:
        raise ReadError(f"{path}: {len(names)} variables listed, {count} declared")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) < 8 * count * points:
        raise ReadError(f"{path}: {len(body)} bytes of data for {points} points of {count} variables")
    values = np.frombuffer(body[:8 * count * points], dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise ReadError(f"{path}: data is not finite")
    return {name: values[:, i].copy() for i, name in enumerate(names)}


def vector(vectors, name):
    if name not in vectors:
        raise ReadError(f"{name} is not in the raw file")
    return vectors[name]


def crossings(time, wave, level, rising):
    """Times at which wave crosses level in one direction, interpolated linearly."""
    above = wave > level
    edges = np.nonzero(above[1:] != above[:-1])[0]
    edges = edges[above[edges + 1] == rising]
    fraction = (level - wave[edges]) / (wave[edges + 1] - wave[edges])
    return time[edges] + fraction * (time[edges + 1] - time[edges])


def first_after(time, condition, start):
    """First time at or after start at which condition holds, or None."""
    index = np.searchsorted(time, start)
    hits = np.nonzero(condition[index:])[0]
    return None if len(hits) == 0 else time[index + hits[0]]


def zone_width(d, difference, bound):
    """Width of d over which |difference| < bound, with difference linear between samples."""
    d = np.asarray(d, dtype=float)
    difference = np.asarray(difference, dtype=float)
    if len(d) != len(difference) or len(d) < 2:
        raise ReadError("a zone needs at least two samples of d and difference")
    width = 0.0
    for d0, d1, v0, v1 in zip(d[:-1], d[1:], difference[:-1], difference[1:]):
        span = abs(d1 - d0)
        if v0 == v1:
            width += span if abs(v0) < bound else 0.0
            continue
        # fraction of the interval inside (-bound, bound)
        low, high = sorted(((-bound - v0) / (v1 - v0), (bound - v0) / (v1 - v0)))
        width += span * max(0.0, min(1.0, high) - max(0.0, low))
    return width


def window_reads(vectors, clock, start, cycles, half):
    """The sampler clock's rising edges in one window, one a cycle."""
    time = vector(vectors, "time")
    edges = crossings(time, vector(vectors, clock), half, True)
    edges = edges[(edges > start) & (edges < start + (cycles + 0.5) * 1e-9)]
    if len(edges) != cycles:
        raise ReadError(f"{clock} rose {len(edges)} times in the window from {start * 1e9:.3f} ns, not {cycles}")
    return edges


def inputs(vectors, sampler):
    """The two inputs of a sampler, in the order that reads START won as positive."""
    if sampler == "r2":
        return vector(vectors, "v(xdut.yb_r2)"), vector(vectors, "v(xdut.ya_r2)")
    suffix = sampler_name(sampler)
    return vector(vectors, f"v(xdut.ya{suffix})"), vector(vectors, f"v(xdut.yb{suffix})")


def sampler_clock(sampler):
    return "v(xdut.clkref)" if sampler.startswith("r") else "v(xdut.clk)"


def read_figures(vectors, starts, d_first_ps, cycles, bound, vdd):
    """Per sampler: the widest undecided zone over the windows (ps), the smallest margin from its
    decision to the first reversal of its inputs (ps), and the smallest margin from the read to the
    earlier spine's fall (ps)."""
    time = vector(vectors, "time")
    half = vdd / 2
    spine_falls = np.sort(np.concatenate([crossings(time, vector(vectors, f"v(xdut.spine_{side})"), half, False)
                                          for side in ("s", "p")]))
    figures = {}
    for sampler in SAMPLERS:
        positive, negative = inputs(vectors, sampler)
        difference = positive - negative
        split = np.abs(vector(vectors, f"v(xdut.xsamp{sampler_name(sampler)}.setb)")
                       - vector(vectors, f"v(xdut.xsamp{sampler_name(sampler)}.resetb)")) > half
        zone = 0.0
        decision_margin = np.inf
        release_margin = np.inf
        for start, d_first in zip(starts, d_first_ps):
            reads = window_reads(vectors, sampler_clock(sampler), start, cycles, half)
            at_read = np.interp(reads, time, difference)
            d = d_first - 4.0 * np.arange(cycles)
            zone = max(zone, zone_width(d, at_read, bound))
            for read, value in zip(reads, at_read):
                fall = spine_falls[spine_falls > read]
                if len(fall) == 0:
                    raise ReadError(f"no spine falls after the read at {read * 1e9:.3f} ns")
                release_margin = min(release_margin, fall[0] - read)
                if abs(value) < bound:
                    continue
                decided = first_after(time, split, read)
                reversed_at = first_after(time, np.sign(value) * difference < bound, read)
                if decided is None or reversed_at is None:
                    raise ReadError(f"sampler {sampler} did not decide or its inputs never returned after {read * 1e9:.3f} ns")
                decision_margin = min(decision_margin, reversed_at - decided)
        figures[sampler] = (zone, decision_margin * 1e12, release_margin * 1e12)
    return figures


def sampler_name(sampler):
    return f"_{sampler}" if sampler.startswith("r") else sampler
