import math

TRIANGLE_GRID = 41


def read_table(path, width=None):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror}") from error

    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a row of numbers: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise ValueError(f"{path}:{number}: a value is not finite")
        if width is None:
            width = len(row)
        if len(row) != width:
            raise ValueError(f"{path}:{number}: {len(row)} columns, {width} expected")
        rows.append(row)
    if not rows:
        raise ValueError(f"{path}: no data")
    return rows


def _finite_pairs(xs, ys, least):
    xs = list(xs)
    ys = list(ys)
    if len(xs) != len(ys):
        raise ValueError(f"{len(xs)} abscissae but {len(ys)} values")
    if len(xs) < least:
        raise ValueError(f"{len(xs)} points, at least {least} are needed")
    for x, y in zip(xs, ys):
        if not (isinstance(x, (int, float)) and isinstance(y, (int, float))
                and math.isfinite(x) and math.isfinite(y)):
            raise ValueError(f"point ({x!r}, {y!r}) is not a pair of finite numbers")
    return xs, ys


# bump pair, sinh over cosh plus the bump term
def bump_shape(slope, bump, difference):
    x = max(min(slope * difference, 40.0), -40.0)
    return math.sinh(x) / (math.cosh(x) + bump)


def bump_current(tail, slope, bump, difference):
    return tail * bump_shape(slope, bump, difference)


# even part, held beyond the fitted span as the model holds it
def even_current(tail, slope, square, fourth, span, difference):
    x = max(min(slope * difference, slope * span), -slope * span)
    return tail * x * x * (square + fourth * x * x)


def nelder_mead(function, start, step, iterations=400):
    size = len(start)
    simplex = [list(start)]
    for axis in range(size):
        point = list(start)
        point[axis] += step[axis]
        simplex.append(point)
    values = [function(point) for point in simplex]

    for _ in range(iterations):
        order = sorted(range(size + 1), key=lambda index: values[index])
        simplex = [simplex[index] for index in order]
        values = [values[index] for index in order]
        centre = [sum(point[axis] for point in simplex[:-1]) / size for axis in range(size)]
        worst = simplex[-1]

        reflected = [centre[axis] + (centre[axis] - worst[axis]) for axis in range(size)]
        reflected_value = function(reflected)
        if reflected_value < values[0]:
            expanded = [centre[axis] + 2 * (centre[axis] - worst[axis]) for axis in range(size)]
            expanded_value = function(expanded)
            if expanded_value < reflected_value:
                simplex[-1], values[-1] = expanded, expanded_value
            else:
                simplex[-1], values[-1] = reflected, reflected_value
        elif reflected_value < values[-2]:
            simplex[-1], values[-1] = reflected, reflected_value
        else:
            contracted = [centre[axis] + 0.5 * (worst[axis] - centre[axis]) for axis in range(size)]
            contracted_value = function(contracted)
            if contracted_value < values[-1]:
                simplex[-1], values[-1] = contracted, contracted_value
            else:
                best = simplex[0]
                simplex = [best] + [[best[axis] + 0.5 * (point[axis] - best[axis]) for axis in range(size)]
                                    for point in simplex[1:]]
                values = [values[0]] + [function(point) for point in simplex[1:]]
    best = min(range(size + 1), key=lambda index: values[index])
    return simplex[best], values[best]


def fit_bump(differences, currents):
    differences, currents = _finite_pairs(differences, currents, 6)
    span = max(abs(value) for value in differences)
    peak = max(abs(value) for value in currents)
    if span <= 0 or peak <= 0:
        raise ValueError("the transfer curve has no span or no current")

    # the tail current is linear in the model, so it is solved for each slope and bump
    def solve(point):
        slope = math.exp(point[0])
        bump = math.exp(point[1]) - 1.0
        shapes = [bump_shape(slope, bump, value) for value in differences]
        norm = sum(shape * shape for shape in shapes)
        if norm <= 0:
            return slope, bump, 0.0, float("inf")
        tail = sum(shape * current for shape, current in zip(shapes, currents)) / norm
        error = sum((tail * shape - current) ** 2 for shape, current in zip(shapes, currents))
        return slope, bump, tail, error

    # starts on both sides of the maximally flat bump term, the better kept
    best = None
    for bump_start in (2.0, 8.0):
        point, _ = nelder_mead(lambda point: solve(point)[3],
                               [math.log(1.0 / span), math.log(1.0 + bump_start)], [0.5, 0.5])
        result = solve(point)
        if best is None or result[3] < best[3]:
            best = result
    slope, bump, tail, error = best
    if not (math.isfinite(error) and tail > 0):
        raise ValueError("the bump fit found no positive tail current")
    rms = math.sqrt(error / len(differences)) / peak
    return {"tail": tail, "slope": slope, "bump": bump,
            "gm": tail * slope / (1.0 + bump), "rms_error": rms}


def _interpolate(xs, ys, x):
    for index in range(1, len(xs)):
        low, high = xs[index - 1], xs[index]
        if min(low, high) <= x <= max(low, high) and high != low:
            weight = (x - low) / (high - low)
            return ys[index - 1] + weight * (ys[index] - ys[index - 1])
    raise ValueError(f"{x:g} lies outside the pass")


def triangle_curve(times, drive, current, start, ramp):
    volts, odd, _ = triangle_parts(times, drive, current, start, ramp)
    return volts, odd


def triangle_parts(times, drive, current, start, ramp):
    # one swept port: flat for a ramp, up to +A, down to -A, back to the
    # level and flat again; the two passes are averaged at each drive level,
    # which takes out capacitive current, and the odd and even parts are returned
    times, drive = _finite_pairs(times, drive, 2)
    current = list(current)
    if len(current) != len(times):
        raise ValueError(f"{len(times)} times but {len(current)} currents")
    if ramp <= 0:
        raise ValueError("ramp must be positive")
    if times[0] > start + 0.2 * ramp or times[-1] < start + 5 * ramp:
        raise ValueError(f"the record does not cover the sweep from {start:g} s")

    def pick(low, high):
        return [index for index, time in enumerate(times) if start + low * ramp <= time <= start + high * ramp]

    flat = pick(0.2, 0.9)
    if len(flat) < 2:
        raise ValueError("too few points on the flat before the sweep")
    level = sum(drive[index] for index in flat) / len(flat)
    base = sum(current[index] for index in flat) / len(flat)

    rising = pick(4, 5)[:-1] + pick(1, 2)
    falling = pick(2, 4)
    if len(rising) < 10 or len(falling) < 10:
        raise ValueError("too few points on the sweep")
    rising_x = [drive[index] - level for index in rising]
    rising_y = [current[index] - base for index in rising]
    falling_x = [drive[index] - level for index in falling]
    falling_y = [current[index] - base for index in falling]
    amplitude = min(max(rising_x), -min(rising_x), max(falling_x), -min(falling_x))
    if amplitude <= 0:
        raise ValueError("the port was not swept")
    for xs in (rising_x, falling_x):
        steps = [xs[index] - xs[index - 1] for index in range(1, len(xs))]
        if not (all(step >= 0 for step in steps) or all(step <= 0 for step in steps)):
            raise ValueError("a pass of the sweep is not monotonic")

    volts = []
    odd = []
    even = []
    for point in range(1, TRIANGLE_GRID + 1):
        value = 0.95 * amplitude * point / TRIANGLE_GRID
        upper = 0.5 * (_interpolate(rising_x, rising_y, value) + _interpolate(falling_x, falling_y, value))
        lower = 0.5 * (_interpolate(rising_x, rising_y, -value) + _interpolate(falling_x, falling_y, -value))
        volts.append(value)
        odd.append(0.5 * (upper - lower))
        even.append(0.5 * (upper + lower))
    return volts, odd, even


def _solve(matrix, vector):
    # gaussian elimination with partial pivoting
    size = len(vector)
    rows = [list(matrix[index]) + [vector[index]] for index in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda index: abs(rows[index][column]))
        if rows[pivot][column] == 0:
            raise ValueError("the fit's equations are singular")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for index in range(column + 1, size):
            share = rows[index][column] / rows[column][column]
            rows[index] = [a - share * b for a, b in zip(rows[index], rows[column])]
    result = [0.0] * size
    for column in range(size - 1, -1, -1):
        known = sum(rows[column][index] * result[index] for index in range(column + 1, size))
        result[column] = (rows[column][size] - known) / rows[column][column]
    return result


def least_squares(columns, values):
    size = len(columns)
    matrix = [[sum(a * b for a, b in zip(columns[i], columns[j])) for j in range(size)] for i in range(size)]
    vector = [sum(a * b for a, b in zip(column, values)) for column in columns]
    return _solve(matrix, vector)


def fit_even(differences, currents, tail, slope):
    # even part as tail (SQUARE x^2 + FOURTH x^4) with x = slope v. The
    # constant is fitted and dropped, because the floating gates' charge moves
    # while a port swings and the current at the level is not the flat's
    differences, currents = _finite_pairs(differences, currents, 6)
    if not (tail > 0 and slope > 0):
        raise ValueError("tail and slope must be positive")
    xs = [slope * value for value in differences]
    if len(set(abs(x) for x in xs)) < 3:
        raise ValueError("the even part needs at least 3 distinct levels")
    columns = [[1.0] * len(xs), [tail * x ** 2 for x in xs], [tail * x ** 4 for x in xs]]
    offset, square, fourth = least_squares(columns, currents)
    residual = [offset + tail * (square * x ** 2 + fourth * x ** 4) - current for x, current in zip(xs, currents)]
    rms = math.sqrt(sum(value ** 2 for value in residual) / len(residual)) / tail
    return {"square": square, "fourth": fourth, "offset": offset, "rms_error": rms,
            "span": max(abs(value) for value in differences)}


def fit_clamp(drops, currents, reference=1e-9, share=0.02):
    # current into a node against how far it is pulled below its level, as
    # reference exp((drop - depth) / slope), fitted in log over the points
    # above share of the largest, after the first point's offset is taken off
    drops, currents = _finite_pairs(drops, currents, 4)
    for index in range(1, len(drops)):
        if drops[index] <= drops[index - 1]:
            raise ValueError(f"drops are not increasing at point {index}")
    excess = [value - currents[0] for value in currents]
    largest = max(excess)
    if largest < reference / 10:
        raise ValueError(f"the node draws at most {largest:.3g} A below its level, no clamp to fit")
    rows = [(drop, math.log(value)) for drop, value in zip(drops, excess) if value >= share * largest]
    if len(rows) < 4:
        raise ValueError(f"{len(rows)} points of the clamp above {share:g} of its largest current")
    mean_x = sum(x for x, _ in rows) / len(rows)
    mean_y = sum(y for _, y in rows) / len(rows)
    rise = sum((x - mean_x) * (y - mean_y) for x, y in rows) / sum((x - mean_x) ** 2 for x, _ in rows)
    if rise <= 0:
        raise ValueError("the clamp current does not grow with the drop")
    slope = 1 / rise
    depth = mean_x - slope * (mean_y - math.log(reference))
    worst = max(abs(y - math.log(reference) - (x - depth) / slope) for x, y in rows)
    return {"depth": depth, "slope": slope, "points": len(rows), "largest": largest, "log_error": worst}


def soft_floor(level, knee, softness):
    # level + softness ln(1 + exp((knee - level) / softness)), which tends to
    # knee far below it and to level far above it
    if softness <= 0:
        return max(level, knee)
    if level >= knee:
        return level + softness * math.log1p(math.exp((knee - level) / softness))
    return knee + softness * math.log1p(math.exp((level - knee) / softness))


def fit_soft_floor(times, drive, response, band=0.2):
    # the preamplifier under a tone: the line through the response against
    # the drive, its rate and time is fitted where the response is within band
    # of its median, and the soft floor below it over every point
    times, drive = _finite_pairs(times, drive, 16)
    _, response = _finite_pairs(times, response, 16)
    for index in range(1, len(times)):
        if times[index] <= times[index - 1]:
            raise ValueError(f"times are not increasing at point {index}")
    rate = [(drive[min(index + 1, len(times) - 1)] - drive[max(index - 1, 0)])
            / (times[min(index + 1, len(times) - 1)] - times[max(index - 1, 0)]) for index in range(len(times))]
    middle = sorted(response)[len(response) // 2]
    centre = sum(times) / len(times)
    near = [index for index, value in enumerate(response) if abs(value - middle) <= band]
    if len(near) < 8:
        raise ValueError(f"{len(near)} points within {band:g} V of the response's median")
    columns = [[1.0] * len(near), [drive[index] for index in near], [rate[index] for index in near],
               [times[index] - centre for index in near]]
    coefficients = least_squares(columns, [response[index] for index in near])
    line = [coefficients[0] + coefficients[1] * drive[index] + coefficients[2] * rate[index]
            + coefficients[3] * (times[index] - centre) for index in range(len(times))]

    # the side that the line takes below the median must compress
    low = min(line)
    deficit = max(value - level for value, level in zip(response, line))
    if deficit < 1e-3:
        raise ValueError("the response does not compress on its low side, the tone is too small")
    upper = max(abs(value - level) for value, level in zip(response, line) if level >= middle)

    def error(point):
        knee, softness = point[0], math.exp(point[1])
        return sum((soft_floor(level, knee, softness) - value) ** 2 for level, value in zip(line, response))

    best, value = nelder_mead(error, [low + deficit, math.log(0.05)], [0.02, 0.5])
    knee, softness = best[0], math.exp(best[1])
    rms = math.sqrt(value / len(times))
    return {"knee": knee, "softness": softness, "gain": coefficients[1], "rms_error": rms,
            "deficit": deficit, "upper_error": upper, "lowest_line": low}


def power_exponent(scales, values):
    scales, values = _finite_pairs(scales, values, 2)
    if any(scale <= 0 for scale in scales) or any(value <= 0 for value in values):
        raise ValueError("scales and values must be positive")
    xs = [math.log(scale) for scale in scales]
    ys = [math.log(value) for value in values]
    mean_x = sum(xs) / len(xs)
    mean_y = sum(ys) / len(ys)
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise ValueError("the scales are all equal")
    return sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread


def fit_noise(frequencies, densities, low, high):
    # power density white + flicker / f, each point weighted by its own level
    frequencies, densities = _finite_pairs(frequencies, densities, 2)
    rows = [(frequency, density ** 2) for frequency, density in zip(frequencies, densities)
            if low <= frequency <= high]
    if len(rows) < 4:
        raise ValueError(f"{len(rows)} points between {low:g} and {high:g} Hz, at least 4 are needed")
    if any(power <= 0 for _, power in rows):
        raise ValueError("a noise density is zero or negative")

    def single(column):
        top = sum(column(f) / p for f, p in rows)
        bottom = sum((column(f) / p) ** 2 for f, p in rows)
        return top / bottom

    aa = sum((1 / p) ** 2 for f, p in rows)
    ab = sum((1 / p) * (1 / (f * p)) for f, p in rows)
    bb = sum((1 / (f * p)) ** 2 for f, p in rows)
    ya = sum(1 / p for f, p in rows)
    yb = sum(1 / (f * p) for f, p in rows)
    determinant = aa * bb - ab * ab
    white = (ya * bb - yb * ab) / determinant
    flicker = (aa * yb - ab * ya) / determinant
    if white < 0:
        white, flicker = 0.0, single(lambda f: 1 / f)
    elif flicker < 0:
        white, flicker = single(lambda f: 1.0), 0.0
    worst = max(abs((white + flicker / f) / p - 1) for f, p in rows)
    return {"white": white, "flicker": flicker, "worst_error": worst}


def response_corners(frequencies, gains):
    # -3 dB points on both sides of the highest gain
    frequencies, gains = _checked_response(frequencies, gains)
    top = max(range(len(gains)), key=lambda index: gains[index])
    edge = gains[top] / math.sqrt(2)
    low = _crossing(frequencies, gains, list(range(top, -1, -1)), edge)
    high = _crossing(frequencies, gains, list(range(top, len(gains))), edge)
    if low is None or high is None:
        raise ValueError("the response does not fall 3 dB on both sides of its peak")
    return {"peak": gains[top], "peak_hz": frequencies[top], "low_hz": low, "high_hz": high}


def band_response(frequencies, gains, reference_hz):
    # passband gain read at reference_hz and the -3 dB points around it. At a
    # node held through an inductor the gain rises again at the hold's
    # resonance far below the band: a low corner hidden by that rise is
    # returned as None
    frequencies, gains = _checked_response(frequencies, gains)
    if not frequencies[0] < reference_hz < frequencies[-1]:
        raise ValueError(f"{reference_hz:g} Hz lies outside the response")
    above = next(index for index, frequency in enumerate(frequencies) if frequency >= reference_hz)
    share = (math.log(reference_hz / frequencies[above - 1])
             / math.log(frequencies[above] / frequencies[above - 1]))
    reference = math.exp(math.log(gains[above - 1]) + share * math.log(gains[above] / gains[above - 1]))
    edge = reference / math.sqrt(2)

    high = _crossing(frequencies, gains, list(range(above, len(gains))), edge)
    if high is None:
        raise ValueError("the response does not fall 3 dB above the reference")
    low = None
    for index in range(above - 1, -1, -1):
        if gains[index] > 1.05 * reference:
            break
        if gains[index] < edge:
            low = _crossing(frequencies, gains, list(range(index + 1, -1, -1)), edge)
            break
    return {"reference": reference, "low_hz": low, "high_hz": high}


def _checked_response(frequencies, gains):
    frequencies, gains = _finite_pairs(frequencies, gains, 3)
    if any(f <= 0 for f in frequencies) or any(g <= 0 for g in gains):
        raise ValueError("frequencies and gains must be positive")
    for index in range(1, len(frequencies)):
        if frequencies[index] <= frequencies[index - 1]:
            raise ValueError(f"frequencies are not increasing at point {index}")
    return frequencies, gains


def _crossing(frequencies, gains, indices, edge):
    for first, second in zip(indices, indices[1:]):
        if gains[first] >= edge > gains[second]:
            share = math.log(gains[first] / edge) / math.log(gains[first] / gains[second])
            return math.exp(math.log(frequencies[first])
                            + share * (math.log(frequencies[second]) - math.log(frequencies[first])))
    return None


def local_line(xs, ys, at, span):
    xs, ys = _finite_pairs(xs, ys, 2)
    rows = [(x, y) for x, y in zip(xs, ys) if abs(x - at) <= span]
    if len(rows) < 3:
        raise ValueError(f"{len(rows)} points within {span:g} of {at:g}, at least 3 are needed")
    mean_x = sum(x for x, _ in rows) / len(rows)
    mean_y = sum(y for _, y in rows) / len(rows)
    spread = sum((x - mean_x) ** 2 for x, _ in rows)
    slope = sum((x - mean_x) * (y - mean_y) for x, y in rows) / spread
    return slope, mean_y + slope * (at - mean_x)
