import numpy as np

BINARY_BITS = 4


def _numbers(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} holds a non-numeric entry") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    bad = np.flatnonzero(~np.isfinite(array))
    if bad.size:
        raise ValueError(f"{name} entry {bad[0]} is {array[bad[0]]}")
    return array


def check_codes(codes, count=None):
    codes = _numbers(codes, "codes")
    if codes.size < 2:
        raise ValueError(f"record too short: {codes.size} codes")
    if count is not None and codes.size != count:
        raise ValueError(f"record holds {codes.size} codes, expected {count}")

    whole = np.rint(codes)
    fractional = np.flatnonzero(np.abs(codes - whole) > 1e-9)
    if fractional.size:
        raise ValueError(f"code {codes[fractional[0]]} at entry {fractional[0]} is not an integer")
    codes = whole.astype(int)

    expected = np.arange(codes.size)
    if np.array_equal(codes, expected):
        return codes

    seen = set()
    for index, code in enumerate(codes):
        if code in seen:
            raise ValueError(f"code {code} appears twice (entry {index})")
        seen.add(code)
    missing = sorted(set(expected.tolist()) - seen)
    if missing:
        raise ValueError(f"code {missing[0]} missing from the record")
    index = int(np.flatnonzero(codes != expected)[0])
    raise ValueError(f"codes out of order: code {codes[index]} at entry {index}")


def inl_dnl(codes, values, count=None):
    """INL and DNL in LSB against the line through the first and last code.

    dnl[i] is the step from code i to code i + 1.
    """
    codes = check_codes(codes, count)
    values = _numbers(values, "values")
    if values.size != codes.size:
        raise ValueError(f"{codes.size} codes but {values.size} values")

    span = values[-1] - values[0]
    if not span > 0:
        raise ValueError(f"span from code 0 to code {codes[-1]} is {span:g}, it must be positive")

    lsb = span / (codes.size - 1)
    inl = (values - values[0]) / lsb - codes
    dnl = np.diff(values) / lsb - 1.0
    return inl, dnl


def inl_lsb(codes, values, count=None):
    inl, _ = inl_dnl(codes, values, count)
    return float(np.max(np.abs(inl)))


def dnl_lsb(codes, values, count=None):
    _, dnl = inl_dnl(codes, values, count)
    return float(np.max(np.abs(dnl)))


def read_sweep(path):
    """Code and current columns as written by ngspice's wrdata."""
    codes = []
    values = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise ValueError(f"{path}:{number}: expected two columns, found '{line.rstrip()}'")
            try:
                code, value = float(fields[0]), float(fields[1])
            except ValueError:
                raise ValueError(f"{path}:{number}: unreadable number in '{line.rstrip()}'") from None
            if not (np.isfinite(code) and np.isfinite(value)):
                raise ValueError(f"{path}:{number}: non-finite number in '{line.rstrip()}'")
            codes.append(code)
            values.append(value)
    if not codes:
        raise ValueError(f"{path}: no data")
    return np.array(codes), np.array(values)


def element_states(codes, unary_bits=4):
    """On states of T1 .. T(2^u - 1) then B0 .. B3 for every code."""
    codes = np.asarray(codes)
    if codes.ndim != 1 or not np.issubdtype(codes.dtype, np.integer):
        raise ValueError("codes must be a one-dimensional integer sequence")
    top = 2 ** (unary_bits + BINARY_BITS) - 1
    if codes.size == 0 or codes.min() < 0 or codes.max() > top:
        raise ValueError(f"codes must lie in 0 .. {top}")

    levels = codes >> BINARY_BITS
    unary = levels[:, None] >= np.arange(1, 2**unary_bits)[None, :]
    binary = (codes[:, None] >> np.arange(BINARY_BITS)[None, :]) & 1
    return np.hstack((unary, binary.astype(bool)))


def bin_average(states, currents, delays, period, bins=16):
    """Output averaged over each of the bins of every period.

    Element e takes its new state at delays[e] after the start of the period
    and holds the previous one before that. The record is taken as periodic,
    so the first period switches from the state of the last.
    """
    states = np.asarray(states, dtype=float)
    currents = _numbers(currents, "currents")
    delays = _numbers(delays, "delays")
    if states.ndim != 2 or states.shape[1] != currents.size or delays.size != currents.size:
        raise ValueError("states, currents and delays disagree on the number of elements")
    if not period > 0:
        raise ValueError("period must be positive")
    if np.any(delays < 0) or np.any(delays >= period):
        raise ValueError("every delay must lie within one period")

    width = period / bins
    starts = np.arange(bins) * width
    before = np.clip((delays[:, None] - starts[None, :]) / width, 0.0, 1.0)

    previous = np.roll(states, 1, axis=0)
    output = previous @ (currents[:, None] * before) + states @ (currents[:, None] * (1.0 - before))
    return output.ravel()


def dac_output(codes, unary_currents, binary_currents, unary_delays, binary_delays, period, unary_bits=4, bins=16):
    currents = np.concatenate((_numbers(unary_currents, "unary currents"), _numbers(binary_currents, "binary currents")))
    delays = np.concatenate((_numbers(unary_delays, "unary delays"), _numbers(binary_delays, "binary delays")))
    if currents.size != 2**unary_bits - 1 + BINARY_BITS:
        raise ValueError(f"expected {2**unary_bits - 1} unary and {BINARY_BITS} binary currents")
    return bin_average(element_states(codes, unary_bits), currents, delays, period, bins)


def sine_codes(cycles=205, samples=4096, bits=8):
    top = 2**bits - 1
    phase = 2.0 * np.pi * cycles * np.arange(samples) / samples
    return np.floor(top / 2.0 * (1.0 + np.sin(phase)) + 0.5).astype(int)


def sfdr_dbc(record, signal_bin, max_frequency_bin):
    """Signal bin against the largest other bin above DC, without a window."""
    record = _numbers(record, "record")
    spectrum = np.abs(np.fft.rfft(record))
    if not 0 < signal_bin <= max_frequency_bin < spectrum.size:
        raise ValueError(f"need 0 < signal bin <= max frequency bin < {spectrum.size}")

    signal = spectrum[signal_bin]
    others = np.delete(spectrum[1 : max_frequency_bin + 1], signal_bin - 1)
    spur = others.max() if others.size else 0.0
    if not signal > 0:
        raise ValueError(f"no signal at bin {signal_bin}")
    if spur == 0:
        return float("inf")
    return float(20.0 * np.log10(signal / spur))
