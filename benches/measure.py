#!/usr/bin/env python3
"""Bench measurements"""

import cmath
import math
import os
import sys


# legs between the rails that benches/core.sp writes to core_legs.dat
LEGS = 23


class MeasureError(ValueError):
    """The data cannot give the figure."""


def read_columns(path, count, min_rows=2):
    """Read an ngspice wrdata file as `count` float columns."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    columns = [[] for _ in range(count)]
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) < count:
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, {count} expected")
            try:
                values = [float(field) for field in fields[:count]]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {line.strip()!r}") from None
            if not all(math.isfinite(v) for v in values):
                raise MeasureError(f"{path}:{number}: not finite")
            for column, value in zip(columns, values):
                column.append(value)
    if len(columns[0]) < min_rows:
        raise MeasureError(f"{path}: fewer than {min_rows} rows")
    return columns


def final_value(times, values, window):
    """Mean of the last `window` seconds, by the trapezoid rule."""
    end = times[-1]
    start = end - window
    if window <= 0 or start < times[0]:
        raise MeasureError("the window does not fit in the record")
    area = 0.0
    for index in range(1, len(times)):
        left, right = times[index - 1], times[index]
        if right <= start:
            continue
        a, b = values[index - 1], values[index]
        if left < start:
            a += (b - a) * (start - left) / (right - left)
            left = start
        area += (a + b) / 2 * (right - left)
    return area / window


def settle_time(times, values, start, final, band):
    """Time after `start` from which `values` stays within `band` of `final`.

    Returns 0 when the trace is inside the band at `start` and never leaves
    it, and the whole record after `start` when it is outside at the end.
    """
    if final == 0 or band <= 0:
        raise MeasureError("settling needs a non-zero final value and a band")
    if times[-1] <= start:
        raise MeasureError("the record ends before the settling starts")
    limit = abs(final) * band
    last_out = None
    for time, value in zip(times, values):
        if abs(value - final) > limit:
            last_out = time
    if last_out is None or last_out < start:
        return 0.0
    return last_out - start


def phase_margin(freqs, loop):
    """Phase margin in degrees of a negative-feedback loop gain `loop`.

    `loop` holds complex values of T = -(returned)/(injected), whose phase
    is near 0 at low frequency. Returns (margin, crossover frequency).
    """
    if len(freqs) != len(loop) or len(freqs) < 2:
        raise MeasureError("frequency and loop-gain points differ in count")
    if abs(loop[0]) <= 1:
        raise MeasureError("the loop gain starts below 0 dB")
    if abs(cmath.phase(loop[0])) > math.pi / 4:
        raise MeasureError("low-frequency loop phase is not near 0 deg, so the sign is wrong")
    phase = 0.0
    previous = loop[0]
    for index in range(1, len(freqs)):
        step = cmath.phase(loop[index] / previous)
        phase += step
        previous = loop[index]
        if abs(loop[index]) <= 1 < abs(loop[index - 1]):
            low, high = math.log(abs(loop[index - 1])), math.log(abs(loop[index]))
            share = low / (low - high)
            crossing = math.exp(math.log(freqs[index - 1]) + share * (math.log(freqs[index]) - math.log(freqs[index - 1])))
            at_crossing = phase - step * (1 - share) + cmath.phase(loop[0])
            return 180.0 + math.degrees(at_crossing), crossing
    raise MeasureError("no unity-gain crossover in the sweep")


def double_injection(voltage_ratio, current_ratio):
    """Loop gain from Middlebrook's voltage and current injection ratios."""
    return [(tv * ti - 1) / (tv + ti + 2) for tv, ti in zip(voltage_ratio, current_ratio)]


def injected_loop(folder, name, label):
    """Frequencies and loop gain from the injection files NAME_tv_LABEL and NAME_ti_LABEL."""
    tv_columns = read_columns(os.path.join(folder, f"{name}_tv_{label}"), 3)
    ti_columns = read_columns(os.path.join(folder, f"{name}_ti_{label}"), 3)
    if tv_columns[0] != ti_columns[0]:
        raise MeasureError("the two injections were swept over different frequencies")
    return tv_columns[0], double_injection([complex(a, b) for a, b in zip(tv_columns[1], tv_columns[2])],
                                           [complex(a, b) for a, b in zip(ti_columns[1], ti_columns[2])])


def rejection_db(freqs, response, at):
    """Supply rejection, -20 log10 |response| at frequency `at`, log-interpolated."""
    for index in range(1, len(freqs)):
        if freqs[index - 1] <= at <= freqs[index]:
            low, high = abs(response[index - 1]), abs(response[index])
            if low <= 0 or high <= 0:
                raise MeasureError("zero response")
            share = math.log(at / freqs[index - 1]) / math.log(freqs[index] / freqs[index - 1])
            gain = math.exp(math.log(low) + share * (math.log(high) - math.log(low)))
            return -20 * math.log10(gain)
    raise MeasureError(f"{at} Hz is outside the sweep")


def least_rejection(freqs, response, low, high):
    """Least supply rejection in dB from `low` to `high` Hz, and its frequency.

    Between points the response is straight on log axes, so its largest
    value, and the least rejection, falls on a point of the sweep.
    """
    if len(freqs) != len(response) or len(freqs) < 2:
        raise MeasureError("frequency and response points differ in count")
    if any(right <= left for left, right in zip(freqs, freqs[1:])):
        raise MeasureError("the frequencies do not rise")
    # ngspice's decade sweep can stop a hair short of its end
    if freqs[0] > low * (1 + 1e-6) or freqs[-1] < high * (1 - 1e-6):
        raise MeasureError(f"the sweep does not cover {low:g} to {high:g} Hz")
    band = [(f, abs(r)) for f, r in zip(freqs, response) if low * (1 - 1e-6) <= f <= high * (1 + 1e-6)]
    if any(gain <= 0 for _, gain in band):
        raise MeasureError("zero response")
    freq, gain = max(band, key=lambda point: point[1])
    return -20 * math.log10(gain), freq


def least_named(values):
    """Name and value of the least of a {name: value} table."""
    if not values:
        raise MeasureError("nothing to choose the least from")
    return min(values.items(), key=lambda item: item[1])


def best_line_box(temps, volts):
    """Least (max - min) of volts - s * temps over every slope s, and that slope."""
    if len(temps) != len(volts) or len(temps) < 3:
        raise MeasureError("a curvature box needs at least three points")

    def box(slope):
        residual = [v - slope * t for t, v in zip(temps, volts)]
        return max(residual) - min(residual)

    # the box is convex in the slope, so a ternary search finds its least value
    span = max(temps) - min(temps)
    bound = 2 * (max(volts) - min(volts)) / span + 1e-12
    low, high = -bound, bound
    for _ in range(200):
        third = (high - low) / 3
        if box(low + third) <= box(high - third):
            high -= third
        else:
            low += third
    slope = (low + high) / 2
    return box(slope), slope


def least_current(columns):
    """Least magnitude of the value columns of a wrdata table of (scale, value) pairs."""
    values = [abs(value) for column in columns[1::2] for value in column]
    if len(columns) < 2 or len(columns) % 2 or not values:
        raise MeasureError("a current table needs (scale, value) column pairs")
    return min(values)


def log_interpolate(freqs, values, at):
    """Value at frequency `at`, straight on log-log axes between the nearest points."""
    for index in range(1, len(freqs)):
        if freqs[index - 1] <= at <= freqs[index]:
            low, high = values[index - 1], values[index]
            if low <= 0 or high <= 0:
                raise MeasureError(f"no positive value next to {at} Hz")
            share = math.log(at / freqs[index - 1]) / math.log(freqs[index] / freqs[index - 1])
            return math.exp(math.log(low) + share * (math.log(high) - math.log(low)))
    raise MeasureError(f"{at} Hz is outside the sweep")


def band_noise(freqs, density, low, high):
    """RMS noise over `low` to `high` Hz from a density in units per root hertz.

    The power density is taken as a power law between points, which is exact
    for white and 1/f noise alike.
    """
    if len(freqs) != len(density) or len(freqs) < 2:
        raise MeasureError("a noise density needs at least two points, one for each frequency")
    if any(right <= left for left, right in zip(freqs, freqs[1:])):
        raise MeasureError("the frequencies do not rise")
    if any(value < 0 for value in density):
        raise MeasureError("negative noise density")
    if not freqs[0] <= low < high <= freqs[-1]:
        raise MeasureError(f"the band {low:g} to {high:g} Hz is not inside the sweep")

    # cut the sweep down to the band
    points = [(low, log_interpolate(freqs, density, low))]
    points += [(f, d) for f, d in zip(freqs, density) if low < f < high]
    points.append((high, log_interpolate(freqs, density, high)))

    power = 0.0
    for (f1, d1), (f2, d2) in zip(points, points[1:]):
        s1, s2 = d1 * d1, d2 * d2
        if s1 == 0 or s2 == 0:
            power += (s1 + s2) / 2 * (f2 - f1)
            continue
        ratio = math.log(f2 / f1)
        exponent = math.log(s2 / s1) / ratio
        if abs(exponent + 1) < 1e-9:
            power += s1 * f1 * ratio
        else:
            power += s1 * f1 / (exponent + 1) * ((f2 / f1) ** (exponent + 1) - 1)
    return math.sqrt(power)


def read_named_row(path):
    """Read a wrdata file written under wr_vecnames with one row: {name: value}."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) != 2 or len(lines[0]) != len(lines[1]):
        raise MeasureError(f"{path}: a line of names and one row of as many values expected")
    try:
        values = [float(field) for field in lines[1]]
    except ValueError:
        raise MeasureError(f"{path}: a value is not a number") from None
    return dict(zip(lines[0], values))


def noise_sources(row):
    """Each generator's output density from a named row of .noise vectors.

    ngspice names a device's total onoise.DEVICE or onoise_DEVICE and each of
    its parts DEVICE.PART or DEVICE_PART, so a name whose stem is itself a
    vector is a part and is left out.
    """
    sources = {}
    for name, value in row.items():
        if not name.startswith("onoise") or name == "onoise_spectrum":
            continue
        if any(separator in name and name.rsplit(separator, 1)[0] in row for separator in "._"):
            continue
        if value < 0:
            raise MeasureError(f"{name}: negative noise density")
        sources[name[len("onoise"):].lstrip("._")] = value
    if not sources:
        raise MeasureError("no noise generator in the row")
    return sources


def step_response(times, values, start, end, stop, band):
    """Peak deviation from the level before an edge, and settling after it.

    The edge runs from `start` to `end`, and the record up to `stop` belongs
    to it. Returns (peak, settling time after `end`). The levels are means
    over 5 us, and the output must stay within `band` of each over a fifth
    of the record after the edge, so a slow tail fails rather than passes.
    """
    window = 5e-6
    quiet = max(window, (stop - end) / 5)
    if not (times[0] <= start - quiet < start < end < stop - quiet and stop <= times[-1]):
        raise MeasureError("the record does not cover the edge and its windows")
    head = sum(time <= start for time in times)
    tail = sum(time <= stop for time in times)
    level = final_value(times[:head], values[:head], window)
    final = final_value(times[:tail], values[:tail], window)

    # both levels must be flat, or the edge is measured against a moving output
    for name, reference, low, high in (("before the edge", level, start - quiet, start),
                                       ("at the end of its record", final, stop - quiet, stop)):
        if any(abs(v - reference) > abs(reference) * band for t, v in zip(times, values) if low <= t <= high):
            raise MeasureError(f"the output is not settled {name}")

    after = [(t, v) for t, v in zip(times, values) if start <= t <= stop]
    peak = max((v - level for _, v in after), key=abs)
    return peak, settle_time(*zip(*after), end, final, band)


def kick_response(times, values, charge, start, before=1e-6, after=2e-6, flat=30e-6):
    """Dip, level and final value around a charge kick at `start`.

    The level is the mean over `before` seconds ahead of the kick, and the
    final value the mean over the record's last `after` seconds. Both must
    hold within `flat` volts, and the kicked capacitor `charge` must sit near
    0 V before the kick and at the output at the end, or the figures would
    belong to no kick. Returns (dip below the level, level, final value).
    """
    if len(times) != len(values) or len(times) != len(charge):
        raise MeasureError("the record's columns differ in length")
    if not (times[0] < start - before and start < times[-1] - after):
        raise MeasureError("the record does not cover the windows before and after the kick")
    head = sum(time < start for time in times)
    level = final_value(times[:head], values[:head], before)
    final = final_value(times, values, after)
    dip = level - min(v for t, v in zip(times, values) if t >= start)
    for name, reference, low, high in (("before the kick", level, start - before, start),
                                       ("at the end of its record", final, times[-1] - after, times[-1])):
        spread = max(abs(v - reference) for t, v in zip(times, values) if low <= t < high)
        if spread > flat:
            raise MeasureError(f"the output is not settled {name}: {spread * 1e6:.0f} uV from its mean, "
                               f"after a dip of {dip * 1e3:.1f} mV")
    if max(abs(c) for t, c in zip(times, charge) if start - before <= t < start) > 0.01 * abs(level):
        raise MeasureError("the kick capacitor is not discharged before the kick")
    if abs(charge[-1] - final) > 0.01 * abs(final):
        raise MeasureError("the kick capacitor does not reach the output")
    return dip, level, final


def main(argv):
    """Print figures from a bench's data file."""
    if len(argv) < 3:
        raise SystemExit("usage: measure.py KIND FILE [ARGUMENTS]")
    kind, path = argv[1], argv[2]
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, path)
    if kind == "startup":
        # wrdata repeats the time scale before each vector; the ramp ends at 10 us
        # unless the bench gives its own end in microseconds
        ramp_end = float(argv[3]) * 1e-6 if len(argv) > 3 else 10e-6
        times, vref, _, current = read_columns(path, 4)
        final = final_value(times, vref, 5e-6)
        settle = settle_time(times, vref, ramp_end, final, 0.01)
        idd = final_value(times, current, 5e-6)
        print(f"vref_v = {final:.6f}")
        print(f"t_settle_us = {settle * 1e6:.3f}")
        print(f"idd_ua = {abs(idd) * 1e6:.4f}")
        print(f"vref_peak_v = {max(vref):.6f}")
    elif kind == "loop":
        prefix = argv[3] if len(argv) > 3 else ""
        columns = read_columns(path, 3)
        freqs = columns[0]
        loop = [complex(re, im) for re, im in zip(columns[1], columns[2])]
        margin, crossing = phase_margin(freqs, loop)
        print(f"{prefix}pm_deg = {margin:.2f}")
        print(f"{prefix}ugf_khz = {crossing / 1e3:.3f}")
    elif kind == "loads":
        # argv: loads NAME LOAD [LOAD ...]; files NAME_tv_LOAD and NAME_ti_LOAD,
        # the voltage and current injection ratios at each load
        margins = {}
        for load in argv[3:]:
            margin, crossing = phase_margin(*injected_loop(folder, argv[2], load))
            print(f"pm_deg_{load} = {margin:.2f}")
            print(f"ugf_khz_{load} = {crossing / 1e3:.3f}")
            margins[load] = margin
        load, least = least_named(margins)
        print(f"least margin into {load}")
        print(f"pm_deg = {least:.2f}")
    elif kind == "core":
        # op currents are written with the scale first, each as a pair of columns
        currents = read_columns(os.path.join(folder, "core_op.dat"), 12, min_rows=1)
        print(f"min_branch_ua = {least_current(currents) * 1e6:.4f}")
        currents = read_columns(os.path.join(folder, "core_branch.dat"), 12)
        legs = read_columns(os.path.join(folder, "core_legs.dat"), 2 * LEGS)
        print(f"min_branch_range_ua = {min(least_current(currents), least_current(legs)) * 1e6:.4f}")
        print(f"min_leg_range_ua = {least_current(legs) * 1e6:.4f}")
        sweep = read_columns(os.path.join(folder, "core_sweep.dat"), 6)
        temps = sweep[0]
        for name, column in (("v1", 1), ("vc", 3), ("vref", 5)):
            box, _ = best_line_box(temps, sweep[column])
            print(f"box_{name}_mv = {box * 1e3:.4f}")
    elif kind == "openpins":
        columns = read_columns(path, 8)
        times = columns[0]
        driven_v, driven_i = final_value(times, columns[1], 5e-6), final_value(times, columns[3], 5e-6)
        open_v, open_i = final_value(times, columns[5], 5e-6), final_value(times, columns[7], 5e-6)
        print(f"open_dv_pct = {abs(open_v / driven_v - 1) * 100:.6g}")
        print(f"open_didd_ua = {abs(abs(open_i) - abs(driven_i)) * 1e6:.6g}")
    elif kind == "psrr":
        columns = read_columns(path, 3)
        response = [complex(a, b) for a, b in zip(columns[1], columns[2])]
        print(f"psrr_1k_db = {rejection_db(columns[0], response, 1e3):.2f}")
        least, freq = least_rejection(columns[0], response, 10, 1e6)
        print(f"psrr_min_db = {least:.2f}")
        print(f"psrr_min_hz = {freq:.1f}")
    elif kind == "noise":
        # argv: noise SWEEP [ROW], the row holding every generator at 1 kHz
        freqs, density = read_columns(path, 2)
        print(f"noise_01_10_uv = {band_noise(freqs, density, 0.1, 10) * 1e6:.3f}")
        print(f"noise_10_1m_uv = {band_noise(freqs, density, 10, 1e6) * 1e6:.3f}")
        at_1k = log_interpolate(freqs, density, 1e3)
        print(f"noise_1k_nv = {at_1k * 1e9:.2f}")
        if len(argv) > 3:
            row = read_named_row(os.path.join(folder, argv[3]))
            if "onoise_spectrum" not in row or abs(row["onoise_spectrum"] / at_1k - 1) > 0.01:
                raise MeasureError("the 1 kHz row does not match the sweep")
            sources = noise_sources(row)
            if abs(math.sqrt(sum(v * v for v in sources.values())) / at_1k - 1) > 0.01:
                raise MeasureError("the generators at 1 kHz do not add up to the total")
            for name, value in sorted(sources.items(), key=lambda item: -item[1])[:6]:
                print(f"source at 1 kHz: {value * 1e9:8.2f} nV/rtHz {(value / at_1k) ** 2 * 100:5.1f} % {name}")
    elif kind == "step":
        # argv: step FILE RISE FALL EDGE END, in microseconds
        if len(argv) != 7:
            raise SystemExit("usage: measure.py step FILE RISE FALL EDGE END")
        rise, fall, edge, end = (float(value) * 1e-6 for value in argv[3:7])
        times, vref, _, vdd = read_columns(path, 4)
        for name, start, stop in (("rise", rise, fall), ("fall", fall, end)):
            supply = [v for t, v in zip(times, vdd) if start - 1e-6 <= t <= start + edge + 1e-6]
            if not supply or max(supply) - min(supply) < 0.1:
                raise MeasureError(f"no supply edge at {start * 1e6:g} us")
            peak, settle = step_response(times, vref, start, start + edge, stop, 0.001)
            print(f"{name}_peak_mv = {abs(peak) * 1e3:.2f}")
            print(f"{name}_peak_signed_mv = {peak * 1e3:.2f}")
            print(f"{name}_settle_us = {settle * 1e6:.3f}")
    elif kind == "kick":
        # argv: kick FILE START, the kick's time in microseconds
        if len(argv) != 4:
            raise SystemExit("usage: measure.py kick FILE START")
        start = float(argv[3]) * 1e-6
        times, vref, _, charge = read_columns(path, 4)
        dip, level, final = kick_response(times, vref, charge, start)
        after = [(t, v) for t, v in zip(times, vref) if t >= start]
        # The 0.1 % band is taken about the level before the kick, which a converter
        # calibrated to, and the 122 uV band about the record's end.
        print(f"kick_level_v = {level:.6f}")
        print(f"kick_dip_mv = {dip * 1e3:.2f}")
        print(f"kick_shift_mv = {(final - level) * 1e3:.3f}")
        print(f"kick_settle_us = {settle_time(*zip(*after), start, level, 0.001) * 1e6:.3f}")
        print(f"kick_122uv_us = {settle_time(*zip(*after), start, final, 122e-6 / abs(final)) * 1e6:.3f}")
    elif kind == "double":
        # argv: double NAME CODE [CODE ...]; files NAME_tv_CODE.dat and NAME_ti_CODE.dat
        margins = []
        for code in argv[3:]:
            margin, crossing = phase_margin(*injected_loop(folder, argv[2], code))
            print(f"pm_deg_code{code} = {margin:.2f}")
            print(f"ugf_khz_code{code} = {crossing / 1e3:.3f}")
            margins.append(margin)
        if not margins:
            raise MeasureError("no slope code given")
        print(f"pm_deg = {min(margins):.2f}")
    else:
        raise SystemExit(f"unknown figure kind {kind!r}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
