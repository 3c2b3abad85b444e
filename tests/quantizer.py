"""Ideal ring quantizer that writes the whole-circuit dump format"""
import math
import random

STATES = 14
TAPS = 7


def taps_of_state(state):
    """Tap levels T0..T6 of a ring in one of its 14 states"""
    state %= STATES
    if state <= 7:
        level = [0 if k < state else 1 for k in range(TAPS)]
    else:
        level = [1 if k <= state - 8 else 0 for k in range(TAPS)]
    return [level[k] ^ (k & 1) for k in range(TAPS)]


def decode(taps):
    """State of a sampled tap word, as the logic decodes it"""
    level = [taps[k] ^ (k & 1) for k in range(TAPS)]
    ones = sum(level)
    if level[0]:
        return 0 if ones == 7 else 7 + ones
    return 7 - ones


class Ring:
    def __init__(self, frequency_hz, phase=0.3):
        self.frequency = frequency_hz
        self.phase = phase

    def state(self, time_s):
        return math.floor(self.phase + STATES * self.frequency * time_s)

    def edge_times(self, end_s):
        first = math.floor(self.phase) + 1
        last = self.state(end_s)
        return [((m - self.phase) / (STATES * self.frequency), m) for m in range(first, last + 1)]


def write_dump(path, rings, samples, period_s=25e-9, jitter_states=0.05, seed=1, unit="ps",
               tap_order=tuple(range(TAPS)), code_scale=1, code_sign=1, cut_at=None,
               bad_ring=None):
    """One VCD with clock, taps and codes; options plant the faults that the tests look for"""
    generator = random.Random(seed)
    end = (samples + 3) * period_s
    events = []

    # Clock and taps
    for n in range(samples + 3):
        events.append((n * period_s, "ck", 1))
        events.append((n * period_s + period_s / 2, "ck", 0))
    for name, ring in rings.items():
        for time, m in ring.edge_times(end):
            before = taps_of_state(m - 1)
            after = taps_of_state(m)
            for k in range(TAPS):
                if before[k] != after[k]:
                    events.append((time, f"t{name}{tap_order[k]}", after[k]))

    # Codes from jittered samples of the taps, one sample late as in the logic
    for name, ring in rings.items():
        states = []
        for n in range(samples + 3):
            sigma = jitter_states / (STATES * ring.frequency)
            taken = n * period_s + generator.gauss(0.0, sigma)
            states.append(decode(taps_of_state(ring.state(taken))))
        for n in range(1, samples + 1):
            code = (states[n] - states[n - 1]) % STATES
            code = (code_scale * code) % 16
            if code_sign < 0:
                code = (STATES - code) % 16
            if bad_ring == name and n % 3 == 0:
                code = (code + 3) % 16
            time = (n + 1) * period_s + period_s / 2 + 1e-9
            for bit in range(4):
                events.append((time, f"code_{name}{bit}", (code >> bit) & 1))

    names = ["ck"] + [f"t{r}{k}" for r in rings for k in range(TAPS)] + \
            [f"code_{r}{b}" for r in rings for b in range(4)]
    symbols = {name: chr(33 + i) for i, name in enumerate(names)}
    initial = {"ck": 0}
    for r, ring in rings.items():
        start = taps_of_state(ring.state(0.0))
        for k in range(TAPS):
            initial[f"t{r}{tap_order[k]}"] = start[k]
        for b in range(4):
            initial[f"code_{r}{b}"] = 0
    per_second = {"ps": 1e12, "fs": 1e15}[unit]
    lines = [f"$timescale 1 {unit} $end"]
    lines += [f"$var wire 1 {symbols[n]} {n} $end" for n in names]
    lines += ["$enddefinitions $end", "$dumpvars"]
    lines += [f"{initial[n]}{symbols[n]}" for n in names]
    lines.append("$end")
    events.sort(key=lambda e: e[0])
    current = None
    for time, name, value in events:
        stamp = int(round(time * per_second))
        if cut_at is not None and stamp > cut_at * per_second:
            break
        if stamp != current:
            lines.append(f"#{stamp}")
            current = stamp
        lines.append(f"{value}{symbols[name]}")
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")
    return end
