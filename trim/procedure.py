"""Trim procedure"""

import math

TARGET_V = 0.5
LEVEL_NOMINAL = 32
LEVEL_MAX = 63
LEVEL_DIVISOR = 500
SLOPE_NOMINAL = 8
SLOPE_MAX = 15
T_ROOM = 27.0
T_HOT = 125.0

# Chord target S*, V(125 C) - V(27 C) of the typical corner's best-box curve,
# scaled to 0.5 V. Slope code 2 is the best code at tt; its chord comes from
# sweeps of codes 0, 8 and 15 on the schematic in 15 C steps, interpolated
# between the codes (`make characterise` sweeps every code in 5 C steps).
CHORD_TARGET_V = 0.853e-3


class ReadingError(ValueError):
    """A reading is missing, not a number or out of any plausible range."""


def check_reading(name, value, low=0.05, high=1.5):
    """Return value as a float, or raise ReadingError."""
    if value is None:
        raise ReadingError(f"{name}: missing reading")
    if isinstance(value, bool):
        raise ReadingError(f"{name}: not a number: {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ReadingError(f"{name}: not a number: {value!r}") from None
    if not math.isfinite(number) or not low <= number <= high:
        raise ReadingError(f"{name}: {number!r} V is outside {low} V to {high} V")
    return number


def clamp(code, top):
    return max(0, min(top, int(code)))


def round_half_up(value):
    """Round halves away from zero, as a tester's arithmetic does."""
    return int(math.copysign(math.floor(abs(value) + 0.5), value))


def level_ratio(code):
    """Tap ratio of level code `code` against code 32."""
    return (LEVEL_DIVISOR + code - LEVEL_NOMINAL) / LEVEL_DIVISOR


def solve_level(v_room, code_read=LEVEL_NOMINAL, target=TARGET_V):
    """Level code from one reading at 27 C taken at level code `code_read`."""
    v_room = check_reading("V(27 C)", v_room)
    ratio = level_ratio(code_read) * target / v_room
    return clamp(LEVEL_NOMINAL + round_half_up(LEVEL_DIVISOR * (ratio - 1)), LEVEL_MAX)


def last_level_step(v_room, code, target=TARGET_V):
    """Move `code` by one toward the target when the tap ratio says that is closer."""
    v_room = check_reading("V(27 C)", v_room)
    best = code
    best_error = abs(v_room - target)
    for step in (-1, 1):
        neighbour = clamp(code + step, LEVEL_MAX)
        predicted = v_room * level_ratio(neighbour) / level_ratio(code)
        if abs(predicted - target) < best_error:
            best, best_error = neighbour, abs(predicted - target)
    return best


def solve_slope(v_room, v_hot, chord_per_step, code_read=SLOPE_NOMINAL, chord_target=None):
    """Slope code that brings the 27 C to 125 C chord to the target chord S*.

    Both chords are scaled to the reading's level, so a level far from
    0.5 V does not bias the slope step.
    """
    v_room = check_reading("V(27 C)", v_room)
    v_hot = check_reading("V(125 C)", v_hot)
    if chord_target is None:
        chord_target = CHORD_TARGET_V
    if not math.isfinite(chord_per_step) or chord_per_step == 0:
        raise ReadingError(f"chord per slope step is unusable: {chord_per_step!r}")
    scale = TARGET_V / v_room
    chord = (v_hot - v_room) * scale
    steps = (chord_target - chord) / chord_per_step
    return clamp(code_read + round_half_up(steps), SLOPE_MAX)


def measured_step(v_hot_a, v_hot_b, v_room_a, v_room_b, code_a, code_b):
    """Chord change per slope step from readings at two slope codes."""
    if code_a == code_b:
        raise ReadingError("two different slope codes are needed")
    chord_a = check_reading("V(125 C)", v_hot_a) - check_reading("V(27 C)", v_room_a)
    chord_b = check_reading("V(125 C)", v_hot_b) - check_reading("V(27 C)", v_room_b)
    scale = TARGET_V / check_reading("V(27 C)", v_room_a)
    return (chord_b - chord_a) * scale / (code_b - code_a)


def box_tc_ppm(temps, volts):
    """Box-method drift, (max - min) / (mean * temperature span), in ppm/C."""
    if len(temps) != len(volts) or len(temps) < 2:
        raise ReadingError("the sweep needs at least two points of equal count")
    values = [check_reading(f"V({t} C)", v) for t, v in zip(temps, volts)]
    span = max(temps) - min(temps)
    if span <= 0:
        raise ReadingError("the sweep spans no temperature")
    mean = sum(values) / len(values)
    return (max(values) - min(values)) / (mean * span) * 1e6


def value_at(temps, volts, temp):
    """Linear interpolation of a swept curve at `temp`."""
    for index in range(1, len(temps)):
        low, high = temps[index - 1], temps[index]
        if low <= temp <= high and high > low:
            share = (temp - low) / (high - low)
            return volts[index - 1] + share * (volts[index] - volts[index - 1])
    raise ReadingError(f"{temp} C is outside the sweep")


def best_box_chord(temps, volts, slopes):
    """Chord V(125 C) - V(27 C) of the best-box curve among the swept slopes.

    `volts[i]` is the curve over `temps` at slope setting `slopes[i]`.
    Returns (chord, slope of the best curve, its box in ppm/C).
    """
    best = None
    for slope, curve in zip(slopes, volts):
        tc = box_tc_ppm(temps, curve)
        if best is None or tc < best[2]:
            room = value_at(temps, curve, T_ROOM)
            hot = value_at(temps, curve, T_HOT)
            best = ((hot - room) * TARGET_V / room, slope, tc)
    if best is None:
        raise ReadingError("no curve to choose from")
    return best


def run_trim(read, chord_target=None, step_code=0):
    """Derive (level code, slope code) from readings.

    `read(level, slope, temp)` returns VREF in volts. The same function
    serves a tester and the trim testbench.
    """
    room = read(LEVEL_NOMINAL, SLOPE_NOMINAL, T_ROOM)
    hot = read(LEVEL_NOMINAL, SLOPE_NOMINAL, T_HOT)

    # measure the slope step at this part
    room_b = read(LEVEL_NOMINAL, step_code, T_ROOM)
    hot_b = read(LEVEL_NOMINAL, step_code, T_HOT)
    step = measured_step(hot, hot_b, room, room_b, SLOPE_NOMINAL, step_code)

    slope = solve_slope(room, hot, step, SLOPE_NOMINAL, chord_target)

    # solve the level at the chosen slope, then one last step
    room_s = read(LEVEL_NOMINAL, slope, T_ROOM)
    level = solve_level(room_s)
    level = last_level_step(read(level, slope, T_ROOM), level)
    return level, slope
