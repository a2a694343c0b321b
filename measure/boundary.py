"""Checks at the boundary between the co-simulated FSM and the transistors."""
from pathlib import Path

import numpy as np

# held pump switch pair for each tap code (TAP = (active stages - 7) / 2)
PAIR_OF_TAP = {3: None, 2: 0, 1: 1, 0: 2}


def read_vcd(path):
    """Changes of every scalar signal in a VCD file, as {name: [(time_s, value), ...]}.

    Values are the VCD's characters (0, 1, x, z). Raises ValueError on a
    missing file, a file without definitions or time, an unknown identifier
    or a line that cannot be read.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    names, changes = {}, {}
    scale = None
    now = None
    in_header = True
    tokens = path.read_text().split()
    index = 0
    units = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
    while index < len(tokens):
        token = tokens[index]
        if in_header:
            if token == "$timescale":
                end = tokens.index("$end", index)
                text = "".join(tokens[index + 1:end])
                number = text.rstrip("munpfs")
                unit = text[len(number):]
                if unit not in units or not number.isdigit():
                    raise ValueError(f"{path}: timescale {text} not read")
                scale = int(number) * units[unit]
                index = end + 1
                continue
            if token == "$var":
                end = tokens.index("$end", index)
                fields = tokens[index + 1:end]
                if len(fields) < 4 or fields[1] != "1":
                    raise ValueError(f"{path}: only scalar signals are read, not {' '.join(fields)}")
                names[fields[2]] = fields[3]
                changes[fields[3]] = []
                index = end + 1
                continue
            if token == "$enddefinitions":
                in_header = False
                now = 0
                index = tokens.index("$end", index) + 1
                continue
            if token.startswith("$"):
                index = tokens.index("$end", index) + 1
                continue
            raise ValueError(f"{path}: {token} outside a header section")
        if token in ("$dumpvars", "$end", "$dumpall", "$dumpon", "$dumpoff"):
            index += 1
            continue
        if token.startswith("#"):
            if not token[1:].isdigit():
                raise ValueError(f"{path}: time {token} not read")
            now = int(token[1:])
        elif token[0] in "01xXzZ" and len(token) > 1:
            if token[1:] not in names:
                raise ValueError(f"{path}: unknown identifier {token[1:]}")
            changes[names[token[1:]]].append((now * scale, token[0].lower()))
        else:
            raise ValueError(f"{path}: {token} not read")
        index += 1
    if scale is None or not names:
        raise ValueError(f"{path}: no timescale or no signals")
    return changes


def unknown_after(changes, signals, start):
    """Signals that are x or z at some time at or after start, with the first such time.

    A value that turned unknown before start and still holds at start counts
    from start. Raises ValueError when a signal is missing.
    """
    found = []
    for name in signals:
        if name not in changes:
            raise ValueError(f"{name} is not in the waveform")
        value_at_start = None
        first = None
        for time, value in changes[name]:
            if time <= start:
                value_at_start = value
                continue
            if value in "xz":
                first = time
                break
        if value_at_start in ("x", "z"):
            first = start
        if first is not None:
            found.append((name, first))
    return found


def tap_pair_faults(t, supply, tap, gates, start, settle):
    """Stretches in which the switch gates do not hold exactly the pair that TAP decodes to.

    tap is (TAP1, TAP0) and gates (BYP0, BYP1, BYP2), all read on the transistor
    side against half of the supply. Samples within settle seconds after any of
    the five signals changes its logic level, or while one of them sits between
    30 and 70 % of the supply, are edges and are not judged; an edge level that
    holds longer than settle is judged as a fault. Returns a list of
    (start_s, end_s, tap code, held pairs), and the set of tap codes seen.
    Raises ValueError on missing or mismatched vectors.
    """
    vectors = [np.asarray(v, dtype=float) for v in (t, supply, *tap, *gates)]
    if len(tap) != 2 or len(gates) != 3:
        raise ValueError("tap takes two vectors and gates three")
    t = vectors[0]
    if t.ndim != 1 or t.size < 2 or any(v.shape != t.shape for v in vectors):
        raise ValueError("vectors must be 1-D and as long as the time vector")
    if np.any(np.diff(t) < 0):
        raise ValueError("time must not decrease")
    supply = vectors[1]
    levels = np.array(vectors[2:]) / np.where(supply > 0, supply, np.inf)
    high = levels > 0.5
    middle = (levels > 0.3) & (levels < 0.7)

    last_change = np.full(t.size, -np.inf)
    changed = np.any(high[:, 1:] != high[:, :-1], axis=0)
    latest = -np.inf
    for index in range(1, t.size):
        if changed[index - 1]:
            latest = t[index]
        last_change[index] = latest
    edge_middle = np.zeros(t.size, dtype=bool)
    for row in middle:
        begin = None
        for index in range(t.size):
            if row[index] and begin is None:
                begin = t[index]
            elif not row[index]:
                begin = None
            if begin is not None and t[index] - begin <= settle:
                edge_middle[index] = True
    judged = (t >= start) & (t - last_change > settle) & ~edge_middle

    codes = 2 * high[0].astype(int) + high[1].astype(int)
    faults, seen = [], set()
    current = None
    for index in np.nonzero(judged)[0]:
        code = int(codes[index])
        seen.add(code)
        held = tuple(int(pair) for pair in np.nonzero(high[2:, index])[0])
        expected = () if PAIR_OF_TAP[code] is None else (PAIR_OF_TAP[code],)
        bad = held != expected or np.any(middle[:, index])
        if bad and current is not None and current[2] == code and current[3] == held:
            current[1] = float(t[index])
        elif bad:
            current = [float(t[index]), float(t[index]), code, held]
            faults.append(current)
        else:
            current = None
    return [tuple(fault) for fault in faults], seen
