from typing import NamedTuple

import numpy as np

from loctapline.measure.inputs import integer, scalar

TAPS = 5


class TapFit(NamedTuple):
    codes: list            # signed tap codes, tap 0 first
    weights: np.ndarray    # least-squares weights scaled to a largest magnitude of 1, before rounding
    t_centre: float        # chosen cursor time on t
    cursor_v: float
    isi_v: float           # sum of |y| at the other cursors
    opening_v: float       # cursor_v - isi_v


def fit_taps(t, responses, ui, t_ref, pre=1, post=8, full_scale=31, grid=25):
    """Zero-forcing tap codes from the single-tap pulse responses of the path.

    Row k of responses is the response at the slicer input to one bit launched
    at t_ref with tap k at +full_scale and the others at zero, less the
    zero-weight response. Cursor times are tried on grid points from half a UI
    before the earliest single-tap peak to half a UI after the latest one, with
    grid points to a UI, and the one giving the
    largest opening with the rounded codes is kept. Candidates at which every
    tap response is zero are skipped. The least-squares fit sees the cursors from
    -pre to +post, but the opening counts the ISI at every UI that the record
    holds, so a pre-cursor outside the fitted window is never hidden.
    """
    t = np.asarray(t, dtype=float)
    responses = np.asarray(responses, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise ValueError("t must be a 1-D array of at least two points")
    if responses.shape != (TAPS, t.size):
        raise ValueError(f"responses must have shape ({TAPS}, {t.size}), got {responses.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(responses))):
        raise ValueError("t or responses contains NaN or infinite values")
    if np.any(np.diff(t) <= 0):
        raise ValueError("t must be strictly increasing")
    ui = scalar("ui", ui)
    t_ref = scalar("t_ref", t_ref)
    if ui <= 0:
        raise ValueError(f"ui must be positive, got {ui}")
    if not t[0] <= t_ref < t[-1]:
        raise ValueError(f"t_ref {t_ref} lies outside t")
    pre = integer("pre", pre, 0)
    post = integer("post", post, 0)
    full_scale = integer("full_scale", full_scale, 1)
    grid = integer("grid", grid, 1)

    # Single-tap peaks after launch
    window = t >= t_ref
    magnitude = np.abs(responses[:, window])
    if magnitude.max() == 0:
        raise ValueError("every tap response is zero after t_ref")
    t_peak = t[window][np.unravel_index(np.argmax(magnitude), magnitude.shape)[1]]
    peaks = t[window][np.argmax(magnitude, axis=1)[magnitude.max(axis=1) > 0]]

    # Candidate cursor times: a grid anchored on the largest peak, from half a UI
    # before the earliest tap's peak to half a UI after the latest one's
    if grid == 1:
        centres = np.array([t_peak])
    else:
        step = ui / (grid - 1)
        below = int(np.floor((t_peak - (peaks.min() - ui / 2)) / step + 1e-9))
        above = int(np.floor((peaks.max() + ui / 2 - t_peak) / step + 1e-9))
        centres = t_peak + step * np.arange(-below, above + 1)
    cursors = np.arange(-pre, post + 1) * ui
    if centres[0] + cursors[0] < t[0] or centres[-1] + cursors[-1] > t[-1]:
        raise ValueError(f"t must span {pre} UI before and {post} UI after the cursor "
                         f"times {centres[0]:.6g} to {centres[-1]:.6g} s")
    target = (cursors == 0).astype(float)

    best = None
    for centre in centres:
        matrix = np.stack([np.interp(centre + cursors, t, row) for row in responses], axis=1)
        if not np.any(matrix):
            continue

        # Unit cursor, zero ISI
        solution = np.linalg.lstsq(matrix, target, rcond=None)[0]
        largest = np.abs(solution).max()
        if largest == 0:
            continue
        weights = solution / largest

        # Evaluate with the rounded codes over the whole record
        codes = np.rint(weights * full_scale)
        first = int(np.ceil((t[0] - centre) / ui))
        last = int(np.floor((t[-1] - centre) / ui))
        record = np.arange(first, last + 1)
        y = np.interp(centre + record * ui, t, responses.T @ (codes / full_scale))
        cursor = y[record == 0][0]
        isi = np.abs(y[record != 0]).sum()
        if best is None or cursor - isi > best.opening_v:
            best = TapFit([int(code) for code in codes], weights, float(centre),
                          float(cursor), float(isi), float(cursor - isi))

    if best is None:
        raise ValueError("no cursor time gives a non-zero tap response")
    return best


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
