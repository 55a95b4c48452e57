import numpy as np

from loctapline.measure.inputs import integer


def code_bits(code, width=6):
    """Sign-magnitude control bits, most significant first: [w5, w4, ..., w0] for width 6.

    The first bit is set for negative codes, and the magnitude fills the rest.
    """
    width = integer("width", width, 2)
    if isinstance(code, (bool, np.bool_)):
        raise ValueError("code must be an integer, got a bool")
    if isinstance(code, (float, np.floating)):
        if not np.isfinite(code) or code != round(code):
            raise ValueError(f"code must be an integer, got {code!r}")
        code = int(code)
    if not isinstance(code, (int, np.integer)):
        raise ValueError(f"code must be an integer, got {code!r}")
    limit = 2 ** (width - 1) - 1
    if abs(code) > limit:
        raise ValueError(f"code {code} exceeds +-{limit} for {width} bits")

    magnitude = abs(int(code))
    return [1 if code < 0 else 0] + [(magnitude >> bit) & 1 for bit in range(width - 2, -1, -1)]
