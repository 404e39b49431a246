"""Step figures of a ring's per-code table, the model's against a sweep's: the plan's step targets."""

WINDOW_MHZ = (490.0, 510.0)
# Targets of the plan's step table ("Per-branch delay model")
FREQUENCY_PCT = 4.0
RANGE_PCT = 5.0
OVERLAP_MHZ = 2.0
FINE_STEP_PCT = 10.0
CARRY_PS = 0.5
CARRY_SHARE = 0.2


class StepError(ValueError):
    """A table whose step figures can't be taken or compared."""


def check_table(freqs, nc, nf, what):
    """Fail on a table that misses a code of the ring, holds another, or a frequency that is not positive."""
    want = {(c, f) for c in range(1 << nc) for f in range(1 << nf)}
    missing = sorted(want - set(freqs))
    if missing:
        raise StepError(f"{what}: no frequency at code {missing[0]} ({len(missing)} codes missing)")
    extra = sorted(set(freqs) - want)
    if extra:
        raise StepError(f"{what}: code {extra[0]} is not a code of a {nc}+{nf} bit ring")
    bad = [code for code in sorted(freqs) if not freqs[code] > 0]
    if bad:
        raise StepError(f"{what}: code {bad[0]} has a frequency of {freqs[bad[0]]}")


def carry_steps(nc, nf):
    """Return the steps of the monotonic_mismatch code set, in order: every coarse step at the lowest and the
    highest fine code, then every fine carry (2^k - 1 to 2^k, k >= 1) at each coarse code."""
    top = (1 << nf) - 1
    out = [((c, f), (c + 1, f)) for f in (0, top) for c in range((1 << nc) - 1)]
    out += [((c, (1 << k) - 1), (c, 1 << k)) for c in range(1 << nc) for k in range(1, nf)]
    return out


def all_steps(nc, nf):
    """Return every fine step (coarse held) and every coarse step (fine held)."""
    out = [((c, f), (c, f + 1)) for c in range(1 << nc) for f in range((1 << nf) - 1)]
    out += [((c, f), (c + 1, f)) for c in range((1 << nc) - 1) for f in range(1 << nf)]
    return out


def decrease_ps(freqs, a, b):
    """Return the period decrease in ps of a step from code a to code b."""
    return 1e6 / freqs[a] - 1e6 / freqs[b]


def figures(freqs, nc, nf, window=WINDOW_MHZ):
    """Return the step figures of one table of {(c, f): MHz}."""
    top = (1 << nf) - 1
    fine = [((c, f), (c, f + 1)) for c in range(1 << nc) for f in range(top)]
    in_window = [(abs(freqs[b] - freqs[a]), a, b) for a, b in fine
                 if any(window[0] <= freqs[x] <= window[1] for x in (a, b))]
    return {
        "fine_range": {c: freqs[(c, top)] - freqs[(c, 0)] for c in range(1 << nc)},
        "overlap": {c: freqs[(c, top)] - freqs[(c + 1, 0)] for c in range((1 << nc) - 1)},
        "fine_step": max(in_window) if in_window else None,
        "carries": {(a, b): decrease_ps(freqs, a, b) for a, b in carry_steps(nc, nf)},
        "decreases": {(a, b): decrease_ps(freqs, a, b) for a, b in all_steps(nc, nf)},
    }


def carry_excess(model_ps, sweep_ps):
    """Return a carry's error over what its target allows (0.5 ps or 20 % of the sweep's decrease): at most 1 meets it."""
    return abs(model_ps - sweep_ps) / max(CARRY_PS, CARRY_SHARE * abs(sweep_ps))


def worst(values, size):
    """Return the key whose size is largest; of equal sizes, the first key in sorted order."""
    if not values:
        raise StepError("no values to pick the worst of")
    return max(sorted(values), key=lambda key: size(values[key]))


def compare(model, sweep, nc, nf):
    """Return the model's step figures against the sweep's, each with its worst code and whether it meets its target.

    model and sweep are {(c, f): MHz} over every code of the ring.
    """
    check_table(model, nc, nf, "model")
    check_table(sweep, nc, nf, "sweep")
    m, s = figures(model, nc, nf), figures(sweep, nc, nf)
    if s["fine_step"] is None:
        raise StepError(f"the sweep has no fine step with an end within {WINDOW_MHZ[0]:g} to {WINDOW_MHZ[1]:g} MHz")
    errors = {code: 100 * (model[code] / sweep[code] - 1) for code in sweep}
    c_freq = worst(errors, abs)
    ranges = {c: (m["fine_range"][c], s["fine_range"][c], 100 * (m["fine_range"][c] / s["fine_range"][c] - 1))
              for c in s["fine_range"]}
    overlaps = {c: (m["overlap"][c], s["overlap"][c], m["overlap"][c] - s["overlap"][c]) for c in s["overlap"]}
    carries = {k: (m["carries"][k], s["carries"][k], carry_excess(m["carries"][k], s["carries"][k]))
               for k in s["carries"]}
    signs = sorted(k for k in s["decreases"] if (m["decreases"][k] > 0) != (s["decreases"][k] > 0))
    model_step = m["fine_step"][0] if m["fine_step"] else 0.0
    step_err = 100 * (model_step / s["fine_step"][0] - 1)
    c_range = worst(ranges, lambda v: abs(v[2]))
    c_overlap = worst(overlaps, lambda v: (v[0] * v[1] < 0, abs(v[2])))
    c_carry = worst(carries, lambda v: v[2])
    return {
        "fine_range": ranges, "overlap": overlaps, "carries": carries, "signs": signs, "steps": len(s["decreases"]),
        "fine_step": (model_step, s["fine_step"][0], step_err, m["fine_step"], s["fine_step"]),
        "frequency": (c_freq, errors[c_freq]),
        "worst_range": c_range, "worst_overlap": c_overlap, "worst_carry": c_carry,
        "met": {
            "frequency": abs(errors[c_freq]) <= FREQUENCY_PCT,
            "fine_range": abs(ranges[c_range][2]) <= RANGE_PCT,
            "overlap": all(abs(v[2]) <= OVERLAP_MHZ and (v[0] > 0) == (v[1] > 0) for v in overlaps.values()),
            "fine_step": abs(step_err) <= FINE_STEP_PCT,
            "signs": not signs,
            "carries": carries[c_carry][2] <= 1.0,
        },
    }


def pair(a, b):
    return f"({a[0]},{a[1]})-({b[0]},{b[1]})"


def summary(e):
    """Return one line of the worst of each step figure, as `name = value` pairs."""
    c, (mr, sr, er) = e["worst_range"], e["fine_range"][e["worst_range"]]
    o, (mo, so, eo) = e["worst_overlap"], e["overlap"][e["worst_overlap"]]
    k, (mk, sk, xk) = e["worst_carry"], e["carries"][e["worst_carry"]]
    ms, ss, es, _, at = e["fine_step"]
    code, ef = e["frequency"]
    return (f"frequency_err_pct = {ef:+.2f} at ({code[0]},{code[1]}), "
            f"fine_range_err_pct = {er:+.1f} at c={c} ({mr:.2f} / {sr:.2f} MHz), "
            f"overlap_err_mhz = {eo:+.2f} at c={o} ({mo:+.2f} / {so:+.2f} MHz), "
            f"fine_step_err_pct = {es:+.1f} ({ms:.3f} / {ss:.3f} MHz, sweep's at {pair(at[1], at[2])}), "
            f"sign_diffs = {len(e['signs'])}, "
            f"carry_excess = {xk:.2f} at {pair(*k)} ({mk:.2f} / {sk:.2f} ps)")


def lines(e):
    """Return the table of every coarse code's fine range and overlap and every carry, model against sweep."""
    out = ["c  fine_range_mhz model/sweep (err %)  overlap_mhz model/sweep (err MHz)  carries ps model/sweep"]
    for c in sorted(e["fine_range"]):
        mr, sr, er = e["fine_range"][c]
        text = f"{c:<2} {mr:7.2f} / {sr:7.2f} ({er:+6.1f})"
        if c in e["overlap"]:
            mo, so, eo = e["overlap"][c]
            text += f"   {mo:+7.2f} / {so:+7.2f} ({eo:+6.2f})"
        else:
            text += " " * 33
        cs = [(k, v) for k, v in e["carries"].items() if k[0][0] == c and k[0][0] == k[1][0]]
        text += "   " + " ".join(f"{k[0][1]}>{k[1][1]} {v[0]:.2f}/{v[1]:.2f}" for k, v in cs)
        out.append(text)
    coarse = [(k, v) for k, v in e["carries"].items() if k[0][0] != k[1][0]]
    out.append("coarse steps ps model/sweep: " + " ".join(f"{pair(*k)} {v[0]:.2f}/{v[1]:.2f}" for k, v in coarse))
    if e["signs"]:
        out.append("steps whose sign differs: " + " ".join(pair(*k) for k in e["signs"]))
    return out
