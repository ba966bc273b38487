"""Which cells a level turns on: thermometer data, or band-pass mismatch shaping as in ganrz_select."""

import numpy as np

CELLS = 8
MODES = ("thermometer", "shaped")


def thermometer(levels):
    """d_k[n]: level L turns on cells 0 to L-1 (on steers the cell to OUTP)."""
    return np.arange(CELLS)[None, :] < np.asarray(levels)[:, None]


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
