CODES = 64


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
