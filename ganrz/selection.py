"""Which cells a level turns on: thermometer data, or band-pass mismatch shaping as in ganrz_select."""

import numpy as np

CELLS = 8
MODES = ("thermometer", "shaped")

# RUNS[f, L]: the L cells from cell f onward, modulo eight
RUNS = (np.arange(CELLS) - np.arange(CELLS)[:, None, None]) % CELLS < np.arange(CELLS + 1)[:, None]


def thermometer(levels):
    """d_k[n]: level L turns on cells 0 to L-1 (on steers the cell to OUTP)."""
    return np.arange(CELLS) < np.asarray(levels)[..., None]


def shaped_by_steps(levels):
    """The selector's pointer algorithm, one sample at a time, from its reset state.

    Even samples belong to path 0 and odd ones to path 1. Each path keeps a pointer and its own step
    phase, which toggles on every step of that path. On a path's even step the L cells from the
    pointer onward turn on and the pointer moves forward by L; on its odd step the L cells behind the
    pointer turn on and the pointer moves back by L. Pointers count modulo the eight cells.
    """
    pointer, phase = [0, 0], [0, 0]
    on = np.zeros((len(levels), CELLS), bool)
    for sample, level in enumerate(levels):
        path = sample % 2
        if phase[path] == 0:
            cells = [(pointer[path] + step) % CELLS for step in range(level)]
            pointer[path] = (pointer[path] + level) % CELLS
        else:
            cells = [(pointer[path] - 1 - step) % CELLS for step in range(level)]
            pointer[path] = (pointer[path] - level) % CELLS
        phase[path] ^= 1
        on[sample, cells] = True
    return on


def shaped(levels):
    """The same cells as shaped_by_steps, for one record or for each row of a 2-D array of records.

    Unwrapped, a path's pointer is the alternating sum of its own levels, P[m+1] = P[m] + (-1)^m L[m].
    A forward step turns on the cells from P[m] to P[m+1] - 1 and a backward step those from P[m+1] to
    P[m] - 1, so either way step m turns on the L[m] cells from min(P[m], P[m+1]) onward, modulo eight.
    """
    levels = np.asarray(levels)
    on = np.empty(levels.shape + (CELLS,), bool)
    for path in (0, 1):
        steps = levels[..., path::2]
        moves = np.where(np.arange(steps.shape[-1]) % 2 == 0, steps, -steps)
        after = np.cumsum(moves, axis=-1)
        first = np.minimum(after - moves, after) % CELLS
        on[..., path::2, :] = RUNS[first, steps]
    return on


def select(levels, mode):
    """The cells on in each sample, for mode "thermometer" or "shaped"."""
    if mode == "thermometer":
        return thermometer(levels)
    if mode == "shaped":
        return shaped(levels)
    raise ValueError(f"unknown selection mode {mode!r}, expected one of {', '.join(MODES)}")
