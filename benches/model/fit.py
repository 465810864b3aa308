import math


class FitError(Exception):
    pass


# WAVEFORM FILES
def read_table(path, columns):
    """Rows of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise FitError(f"cannot read {path}: {error}")
    if not lines:
        raise FitError(f"{path} is empty")
    header = lines[0]
    if len(header) != columns:
        raise FitError(f"{path}: header {header} has not {columns} columns")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != columns:
            raise FitError(f"{path}:{number}: {len(fields)} fields, {columns} expected")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise FitError(f"{path}:{number}: not a number in {fields}")
    if len(rows) < 10:
        raise FitError(f"{path}: only {len(rows)} rows")
    for before, after in zip(rows, rows[1:]):
        if after[0] < before[0]:
            raise FitError(f"{path}: time runs backwards at {after[0]}")
    return rows


def value_at(rows, column, time):
    for before, after in zip(rows, rows[1:]):
        if before[0] <= time <= after[0]:
            if after[0] == before[0]:
                return after[column]
            share = (time - before[0]) / (after[0] - before[0])
            return before[column] + share * (after[column] - before[column])
    raise FitError(f"time {time} outside the record")


def crossings(rows, column, level, start, stop, rising):
    """Times where the column crosses level in one direction between start and stop."""
    found = []
    for before, after in zip(rows, rows[1:]):
        if after[0] < start or before[0] > stop:
            continue
        a = before[column] - level
        b = after[column] - level
        if (rising and a < 0 <= b) or (not rising and a > 0 >= b):
            found.append(before[0] + (after[0] - before[0]) * a / (a - b))
    return [time for time in found if start <= time <= stop]


# COMPARATOR STEPS
def step_points(rows, schedule, edge_rise, edge_fall, half, first=1):
    """Delay points (rising, prior, overdrive, delay) of a step record.

    schedule holds (time, level) of each flat segment of the input. Column 1 is e at the pins,
    column 2 the comparator output. A rising step is judged against the rising edge and a falling
    one against the falling edge. The output must sit on the old side at the step and on the new
    side at the end of the hold."""
    points = []
    for index in range(first, len(schedule)):
        start = schedule[index][0]
        stop = schedule[index + 1][0] if index + 1 < len(schedule) else rows[-1][0]
        guard = min(5e-9, (stop - start) / 100)
        old = value_at(rows, 1, start - guard)
        new = value_at(rows, 1, stop - guard)
        rising = new > old
        if rising:
            prior, overdrive = edge_rise - old, new - edge_rise
        else:
            prior, overdrive = old - edge_fall, edge_fall - new
        if prior <= 0 or overdrive <= 0:
            raise FitError(f"step at {start}: the input does not cross its edge ({old} to {new})")
        out_before = value_at(rows, 2, start) - half
        out_after = value_at(rows, 2, stop - guard) - half
        if (out_before > 0) == rising or (out_after > 0) != rising:
            raise FitError(f"step at {start}: the output did not move")
        middle = (old + new) / 2
        inputs = crossings(rows, 1, middle, start - guard, stop, rising)
        outputs = crossings(rows, 2, half, start - guard, stop, rising)
        if not inputs or not outputs:
            raise FitError(f"step at {start}: no crossing found")
        points.append((rising, prior, overdrive, outputs[-1] - inputs[0]))
    return points


def solve3(matrix, vector):
    """Gaussian elimination with partial pivoting for the normal equations."""
    size = len(vector)
    a = [row[:] + [value] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(a[row][column]))
        if abs(a[pivot][column]) < 1e-30:
            raise FitError("singular fit")
        a[column], a[pivot] = a[pivot], a[column]
        for row in range(column + 1, size):
            factor = a[row][column] / a[column][column]
            for k in range(column, size + 1):
                a[row][k] -= factor * a[column][k]
    result = [0.0] * size
    for row in reversed(range(size)):
        total = a[row][size] - sum(a[row][k] * result[k] for k in range(row + 1, size))
        result[row] = total / a[row][row]
    return result


def comparator_delay(rising, prior, overdrive, delay_rise, delay_fall, tau, clamp):
    fixed = delay_rise if rising else delay_fall
    return fixed + tau * math.log((overdrive + min(prior, clamp)) / overdrive)


def fit_comparator(points):
    """delay_rise, delay_fall, tau and clamp of t = delay + tau ln((ov + min(p, clamp)) / ov).

    A geometric grid of clamp levels from 0.1 to 100 mV, and for each a linear least-squares fit of
    the other three. Returns the parameters and the rms residual."""
    if sum(1 for point in points if point[0]) < 2 or sum(1 for point in points if not point[0]) < 2:
        raise FitError("the fit needs at least two rising and two falling steps")
    best = None
    for index in range(121):
        clamp = 1e-4 * 10 ** (index / 40)
        matrix = [[0.0] * 3 for _ in range(3)]
        vector = [0.0] * 3
        for rising, prior, overdrive, delay in points:
            row = [1.0 if rising else 0.0, 0.0 if rising else 1.0,
                   math.log((overdrive + min(prior, clamp)) / overdrive)]
            for i in range(3):
                vector[i] += row[i] * delay
                for j in range(3):
                    matrix[i][j] += row[i] * row[j]
        try:
            delay_rise, delay_fall, tau = solve3(matrix, vector)
        except FitError:
            continue
        if tau <= 0:
            continue
        error = sum((comparator_delay(r, p, o, delay_rise, delay_fall, tau, clamp) - d) ** 2
                    for r, p, o, d in points)
        if best is None or error < best[0]:
            best = (error, delay_rise, delay_fall, tau, clamp)
    if best is None:
        raise FitError("no clamp level gives a positive time constant")
    error, delay_rise, delay_fall, tau, clamp = best
    return {"delay_rise": delay_rise, "delay_fall": delay_fall, "tau": tau, "clamp": clamp,
            "rms": math.sqrt(error / len(points))}


# UNIT-LINE KICK
def fit_kick(rows, kick_at, units):
    """Kick per unit switched on and the line's recovery time constant.

    Column 1 is the DAC's shift. Its relative error against the settled end of the record is
    fitted as A exp(-(t - kick_at) / tau) from 0.3 us after the move, over a grid of tau."""
    tail = [row[1] for row in rows if row[0] >= rows[-1][0] - 1e-6]
    if len(tail) < 3:
        raise FitError("the kick record has no settled end")
    final = sum(tail) / len(tail)
    if final <= 0:
        raise FitError("the kick record ends with no DAC shift")
    window = [(row[0] - kick_at, row[1] / final - 1.0) for row in rows
              if kick_at + 0.3e-6 <= row[0] <= rows[-1][0] - 1e-6]
    if len(window) < 10:
        raise FitError("the kick record is too short")
    best = None
    for index in range(121):
        tau = 0.3e-6 * 10 ** (index / 60)
        basis = [math.exp(-time / tau) for time, _ in window]
        norm = sum(value * value for value in basis)
        amplitude = sum(value * error for value, (_, error) in zip(basis, window)) / norm
        residual = sum((amplitude * value - error) ** 2 for value, (_, error) in zip(basis, window))
        if best is None or residual < best[0]:
            best = (residual, amplitude, tau)
    _, amplitude, tau = best
    return {"kick_per_unit": amplitude / units, "line_tau": tau}


# FIGURES
def read_figures(path, names):
    """name = value lines of a log; every name must appear once with a number."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise FitError(f"cannot read {path}: {error}")
    figures = {}
    for line in text.splitlines():
        fields = line.split(" = ")
        if len(fields) == 2 and fields[0].strip() in names:
            name = fields[0].strip()
            if name in figures:
                raise FitError(f"{path}: {name} twice")
            try:
                figures[name] = float(fields[1])
            except ValueError:
                raise FitError(f"{path}: {name} is not a number ({fields[1].strip()})")
    missing = [name for name in names if name not in figures]
    if missing:
        raise FitError(f"{path}: no {', '.join(missing)}")
    return figures


def agreement(model, transistor):
    """Worst relative error in percent over the keys of the transistor times."""
    if set(model) != set(transistor) or not transistor:
        raise FitError(f"model times {sorted(model)} do not match {sorted(transistor)}")
    worst = None
    for key, reference in transistor.items():
        if reference <= 0 or model[key] <= 0:
            raise FitError(f"{key}: a time that is not positive")
        error = abs(model[key] - reference) / reference * 100
        if worst is None or error > worst[0]:
            worst = (error, key)
    return worst
