"""Charge matching of the unit cells."""

import math


class MatchingError(ValueError):
    """The cell figures cannot be judged."""


def errors_from_mean(values):
    """Each cell's signed distance from the mean of all cells, in percent of the mean."""
    values = list(values)
    if len(values) < 2:
        raise MatchingError(f"need two or more cells, got {len(values)}")
    for index, value in enumerate(values):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MatchingError(f"cell {index} has no usable value: {value!r}")
        if value <= 0:
            raise MatchingError(f"cell {index} has a value of {value!r}, not a positive number")
    mean = sum(values) / len(values)
    return [(value - mean) / mean * 100 for value in values]


def worst_cell(charges):
    """Index of the cell furthest from the mean charge, and that distance in percent of the mean."""
    errors = [abs(error) for error in errors_from_mean(charges)]
    index = max(range(len(errors)), key=errors.__getitem__)
    return index, errors[index]


def read_figures(text, prefix):
    """Values of lines 'PREFIX<k> = number', in order of k, which must run 0, 1, 2 ... with none missing."""
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition("=")
        name = name.strip()
        if not equals or not name.startswith(prefix) or not name[len(prefix):].isdigit():
            continue
        try:
            number = float(value.split()[0])
        except (ValueError, IndexError):
            raise MatchingError(f"{name} has no number: {line.strip()!r}") from None
        index = int(name[len(prefix):])
        if index in found:
            raise MatchingError(f"{name} is given twice")
        found[index] = number
    if not found:
        raise MatchingError(f"no figure named {prefix}0, {prefix}1 ...")
    if sorted(found) != list(range(len(found))):
        raise MatchingError(f"the figures {prefix}N skip a cell: {sorted(found)}")
    return [found[index] for index in range(len(found))]
