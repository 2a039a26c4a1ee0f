"""Measurements of the model bench: parsing simulator output, fits and counts."""

import math

import waves

CODES = 32


class FitError(Exception):
    pass


def _numbers(fields, count, line):
    if len(fields) != count:
        raise FitError(f"expected {count} fields in: {line.strip()}")
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise FitError(f"not numeric: {line.strip()}") from None
    if any(math.isnan(value) or math.isinf(value) for value in values):
        raise FitError(f"not finite: {line.strip()}")
    return values


def network_table(text):
    """Per code from "network" lines: tau_p, tau_z, tau_r in seconds, the DC division, and tau_r
    with RQ CD at 0.7 (tau_r_short) and 1.3 (tau_r_long)."""
    table = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "network":
            continue
        values = _numbers(fields[1:], 7, line)
        code = int(values[0])
        if code != values[0] or not 0 <= code < CODES:
            raise FitError(f"bad code in: {line.strip()}")
        if min(values[1:]) <= 0:
            raise FitError(f"non-positive figure in: {line.strip()}")
        if code in table:
            raise FitError(f"code {code} given twice")
        names = ("tau_p", "tau_z", "tau_r", "division", "tau_r_short", "tau_r_long")
        table[code] = dict(zip(names, values[1:]))
    missing = sorted(set(range(CODES)) - set(table))
    if missing:
        raise FitError(f"no network figures for codes {missing}")
    return table


def named_figures(text, group, names):
    """Figures printed as "group name value", all of names required."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0] == group:
            if len(fields) != 3:
                raise FitError(f"expected group, name and value in: {line.strip()}")
            found[fields[1]] = _numbers(fields[2:], 1, line)[0]
    missing = [name for name in names if name not in found]
    if missing:
        raise FitError(f"{group}: no figure for {', '.join(missing)}")
    return {name: found[name] for name in names}


def _bracket(text, name):
    """The middle of the last counted and the last missed steps, from a "NAME TRIPPED QUIET"
    line of the threshold search."""
    lines = [line for line in text.splitlines() if line.split()[:1] == [name]]
    if len(lines) != 1:
        raise FitError(f"the threshold search printed no single {name} result")
    tripped, quiet = _numbers(lines[0].split()[1:], 2, lines[0])
    if tripped <= 0 or quiet <= 0:
        raise FitError(f"{name}: the threshold search never counted or never missed")
    if quiet >= tripped:
        raise FitError(f"{name}: the threshold search counted a smaller step than it missed")
    return (tripped + quiet) / 2


def pad_threshold(text):
    """Count threshold as a step of the pad."""
    return _bracket(text, "threshold")


def outa_threshold(text):
    """Count threshold as the OUTA peak over its rest, in the same runs."""
    return _bracket(text, "threshold_outa")


def compensating_code(table):
    """The code whose zero lies nearest the pad pole; the lower code on a tie."""
    return min(sorted(table), key=lambda code: abs(table[code]["tau_z"] - table[code]["tau_r"]))


def baseline(time, values, before):
    inside = [value for moment, value in zip(time, values) if moment < before]
    if len(inside) < 3:
        raise FitError("too few samples before the avalanche for a baseline")
    return sum(inside) / len(inside)


def _log_slope(points):
    count = len(points)
    mean_t = sum(t for t, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    spread = sum((t - mean_t) ** 2 for t, _ in points)
    if spread == 0:
        raise FitError("the fit window has no width")
    return sum((t - mean_t) * (y - mean_y) for t, y in points) / spread


def _pulse(time, values, start):
    """Baseline before start, the indices from start on, the index of the peak and its height."""
    rest = baseline(time, values, start)
    after = [index for index, moment in enumerate(time) if moment >= start]
    if not after:
        raise FitError("no samples after the avalanche")
    top = max(after, key=lambda index: values[index])
    return rest, after, top, values[top] - rest


def decay_tau(time, values, start, high=0.8, low=0.2):
    """Time constant of the return to baseline after the peak that follows start.

    The baseline is the mean before start. We fit log(value - baseline) against time over the
    samples after the peak that lie between high and low of the peak, up to the first one below
    low.
    """
    if len(time) != len(values):
        raise FitError("time and values differ in length")
    rest, _, top, height = _pulse(time, values, start)
    if height <= 0:
        raise FitError("no pulse above the baseline")
    points = []
    for index in range(top, len(values)):
        share = (values[index] - rest) / height
        if share < low:
            break
        if share <= high:
            points.append((time[index], math.log(share)))
    else:
        raise FitError(f"the pulse never falls below {low:g} of its peak")
    if len(points) < 5:
        raise FitError("too few samples in the decay window")
    slope = _log_slope(points)
    if slope >= 0:
        raise FitError("the pulse does not decay")
    return -1 / slope


def rise_tau(time, pad, start, asymptote, low=0.1, high=0.9):
    """Time constant of the avalanche edge, an exponential from rest toward asymptote.

    Fits log(asymptote - pad) over the samples between low and high of the step to the peak.
    """
    rest, after, top, height = _pulse(time, pad, start)
    if height <= 0 or pad[top] >= asymptote:
        raise FitError("the pad step does not lie below its asymptote")
    points = []
    for index in after:
        if index > top:
            break
        share = (pad[index] - rest) / height
        if low <= share <= high:
            points.append((time[index], math.log(asymptote - pad[index])))
    if len(points) < 5:
        raise FitError("too few samples on the avalanche edge")
    slope = _log_slope(points)
    if slope >= 0:
        raise FitError("the pad does not rise toward its asymptote")
    return -1 / slope


def comparator_delay(time, outa, out, trip, supply, start):
    """From OUTA rising through trip to OUT rising through half the supply, after start."""
    crossing = [moment for moment in waves.crossings(time, outa, trip) if moment >= start]
    edge = [moment for moment in waves.crossings(time, out, supply / 2) if moment >= start]
    if not crossing:
        raise FitError("OUTA never reaches the comparator trip")
    if not edge:
        raise FitError("OUT never rises")
    delay = edge[0] - crossing[0]
    if delay <= 0:
        raise FitError("OUT rises before OUTA reaches the trip")
    return delay


def counts(text):
    """Counted share in percent per rate in Mcps, from "count RATE ARRIVALS PULSES" lines."""
    shares = {}
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] != ["count"]:
            continue
        rate, arrivals, pulses = _numbers(fields[1:], 3, line)
        if arrivals < 1 or pulses < 0 or arrivals != int(arrivals) or pulses != int(pulses):
            raise FitError(f"bad count in: {line.strip()}")
        if pulses > arrivals:
            raise FitError(f"more pulses than arrivals in: {line.strip()}")
        if rate in shares:
            raise FitError(f"rate {rate:g} counted twice")
        shares[rate] = 100 * pulses / arrivals
    if not shares:
        raise FitError("the model printed no count")
    return shares


def lowest_share(shares, rate):
    """The lowest counted share at one rate over RQ CD, from {rqcd: {rate: share}}, and its RQ
    CD. The lower RQ CD wins a tie."""
    if not shares:
        raise FitError("no counts to pick from")
    missing = [rqcd for rqcd, share in shares.items() if rate not in share]
    if missing:
        raise FitError(f"no count at {rate:g} Mcps for RQ CD {missing}")
    rqcd = min(sorted(shares), key=lambda key: shares[key][rate])
    return shares[rqcd][rate], rqcd


def calibration_results(text, cases):
    """The calibration testbench's summary, which must cover every case it was given."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[1] == "=":
            found[fields[0]] = _numbers(fields[2:], 1, line)[0]
    names = ["cases", "zero_error_worst_pct", "done_time_worst_us", "failures"]
    missing = [name for name in names if name not in found]
    if missing:
        raise FitError(f"the calibration testbench printed no {', '.join(missing)}")
    if found["cases"] != cases:
        raise FitError(f"the calibration testbench ran {found['cases']:g} cases, not {cases}")
    if found["failures"] < 0 or found["failures"] != int(found["failures"]):
        raise FitError("the calibration testbench printed a bad failure count")
    return {name: found[name] for name in names}


def error_pct(model, reference):
    if reference <= 0 or model <= 0:
        raise FitError("time constants must be positive")
    return 100 * abs(model - reference) / reference


def printed_figures(text, names):
    """Figures printed as "name = value", each required exactly once."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[1] == "=" and fields[0] in names:
            if fields[0] in found:
                raise FitError(f"{fields[0]} printed twice")
            found[fields[0]] = _numbers(fields[2:], 1, line)[0]
    missing = [name for name in names if name not in found]
    if missing:
        raise FitError(f"no figure for {', '.join(missing)}")
    return found


def rms(values):
    if not values:
        raise FitError("no values for an rms")
    return math.sqrt(sum(value * value for value in values) / len(values))


def residue(time, values, start, after):
    """The value after the given time from start, over the mean before start."""
    if len(time) != len(values):
        raise FitError("time and values differ in length")
    rest = baseline(time, values, start)
    moment = start + after
    for index in range(1, len(time)):
        if time[index - 1] <= moment <= time[index]:
            span = time[index] - time[index - 1]
            share = (moment - time[index - 1]) / span if span > 0 else 0.0
            level = values[index - 1] + share * (values[index] - values[index - 1])
            return level - rest
    raise FitError(f"no sample {after * 1e9:g} ns after the start")


def residue_error_pct(model, reference):
    if reference == 0:
        raise FitError("the transistor residue is zero, so no relative error")
    return 100 * abs(model - reference) / abs(reference)


def largest_residue_error(residues):
    """The largest error over codes from {code: (model, transistor)}, and its code. The lower
    code wins a tie."""
    if not residues:
        raise FitError("no residues to compare")
    errors = {code: residue_error_pct(*pair) for code, pair in residues.items()}
    code = max(sorted(errors), key=lambda key: errors[key])
    return errors[code], code


def decision_sigmas(texts, draws):
    """Offset and noise sigma in V, the rms of offset_mv and noise_mv_est over the printed
    results of every mismatch draw of the decision bench."""
    if len(texts) != draws:
        raise FitError(f"{len(texts)} decision draws, not {draws}")
    figures = [printed_figures(text, ["offset_mv", "noise_mv_est"]) for text in texts]
    if any(figure["noise_mv_est"] < 0 for figure in figures):
        raise FitError("a decision draw printed a negative noise")
    return (rms([figure["offset_mv"] for figure in figures]) * 1e-3,
            rms([figure["noise_mv_est"] for figure in figures]) * 1e-3)


def found_codes(text):
    """The codes that the yield testbench's search finds without offset or noise, per RQ CD."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == ["found"]:
            rqcd, code, error, time = _numbers(fields[1:], 4, line)
            if code != int(code) or not 0 <= code < CODES:
                raise FitError(f"bad code in: {line.strip()}")
            if rqcd in found:
                raise FitError(f"RQ CD {rqcd:g} found twice")
            found[rqcd] = int(code)
    if set(found) != {0.7, 1.0, 1.3}:
        raise FitError("the yield testbench did not search at RQ CD 0.7, 1.0 and 1.3")
    return found


def loaded_sigmas(text):
    """The offset and noise sigma in V that the yield testbench read from its parameters."""
    lines = [line for line in text.splitlines() if line.split()[:1] == ["sigmas"]]
    if len(lines) != 1:
        raise FitError("the yield testbench printed no single sigmas line")
    offset, noise = _numbers(lines[0].split()[1:], 2, lines[0])
    if offset < 0 or noise < 0:
        raise FitError(f"negative sigma in: {lines[0].strip()}")
    return offset, noise


def yield_results(text, trials):
    """The yield testbench's summary, its codes found without noise and its trials per RQ CD."""
    summary = {}
    shares = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[1] == "=":
            summary[fields[0]] = _numbers(fields[2:], 1, line)[0]
        elif fields[:1] == ["yield"]:
            rqcd, count, passed, worst = _numbers(fields[1:], 4, line)
            if count != trials or not 0 <= passed <= count:
                raise FitError(f"bad trial count in: {line.strip()}")
            shares[rqcd] = 100 * passed / count
    names = ["trials", "yield_pct", "zero_error_worst_pct", "cal_time_worst_us", "failures",
             "offset_rms_mv"]
    missing = [name for name in names if name not in summary]
    if missing:
        raise FitError(f"the yield testbench printed no {', '.join(missing)}")
    found = found_codes(text)
    if set(shares) != {0.7, 1.0, 1.3}:
        raise FitError("the yield testbench did not cover RQ CD 0.7, 1.0 and 1.3")
    if summary["trials"] != 3 * trials:
        raise FitError(f"the yield testbench ran {summary['trials']:g} trials, not {3 * trials}")
    return {"summary": summary, "found": found, "shares": shares,
            "sigmas": loaded_sigmas(text)}
