# ==============================================================================
# checks.py -- checks on the logic bench's cycle records
# ==============================================================================

CODES = ("band", "fine", "m", "hold")


def record_at(cycles, index):
    """The record of reference cycle index, found by its own cycle number."""
    if not cycles:
        raise LookupError("no cycle records")
    position = index - cycles[0].index
    if not 0 <= position < len(cycles) or cycles[position].index != index:
        raise LookupError(f"no record of cycle {index}")
    return cycles[position]


def codes_held(cycles, first, last):
    """True when band, fine, m and hold read the same from cycle first to cycle last."""
    if last <= first:
        raise ValueError(f"cycle {last} is not after cycle {first}")
    reference = record_at(cycles, first)
    for index in range(first + 1, last + 1):
        record = record_at(cycles, index)
        if any(getattr(record, name) != getattr(reference, name) for name in CODES):
            return False
    return True
