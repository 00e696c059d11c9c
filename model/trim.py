CODES = 64
RAISE = 0x40                   # trim6, the coarse line that raises the threshold
LOWER = 0x80                   # trim7, the line that lowers it
LINES = (0, RAISE, LOWER)      # curve order of a sampler's thresholds with the coarse lines


def code_of(index):
    """Trim code of the index-th step of the trim, from most negative to most positive.

    Codes 0 to 31 carry sign 0 (threshold lowered by the magnitude) and codes 32 to 63
    sign 1, so the threshold rises with the index.
    """
    if isinstance(index, bool) or not isinstance(index, int) or not 0 <= index < CODES:
        raise ValueError(f"trim index {index!r} is outside 0..63")
    return 31 - index if index < 32 else index


def index_of(code):
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < CODES:
        raise ValueError(f"trim code {code!r} is outside 0..63")
    return 31 - code if code < 32 else code


def line_of(code):
    """Curve number of a whole trim code (coarse bits 7 and 6 above the fine code): 0 with
    both lines off, 1 with the raising line, 2 with the lowering line."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < 4 * CODES:
        raise ValueError(f"trim code {code!r} is outside 0..255")
    if code & RAISE and code & LOWER:
        raise ValueError(f"trim code {code!r} sets both coarse lines")
    return LINES.index(code & (RAISE | LOWER))


def position_of(code):
    """Place of a whole trim code in a sampler's thresholds, 64 to a curve in LINES order."""
    return line_of(code) * CODES + index_of(code & (CODES - 1))


def whole_code(line, index):
    """Whole trim code of a fine index with coarse line 0, 1 or 2 set."""
    if line not in (0, 1, 2):
        raise ValueError(f"coarse line {line!r} is not 0, 1 or 2")
    return LINES[line] | code_of(index)
