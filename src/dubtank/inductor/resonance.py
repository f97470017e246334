import math

from scipy.optimize import brentq

from dubtank.inductor.jenei import ModelError
from dubtank.inductor.yue import spiral_model
from dubtank.stack import T_NOMINAL_C

F_SCAN_LOW = 1e8  # Hz
F_SEARCH_LIMIT = 200e9  # Hz
SCAN_POINTS = 100  # geometric from F_SCAN_LOW to the limit, 8% apart for a 200 GHz limit
SRF_RTOL = 1e-9
SRF_ITERATIONS = 100


class SearchLimitError(ModelError):
    """Q is still positive at the search limit, so the self-resonance, if any, lies above it."""

    def __init__(self, message, limit):
        super().__init__(message)
        self.limit = limit


def q_at(spiral, stack, substrate, f, temp_c=T_NOMINAL_C, rtm2=1.0):
    """Closed-form Q with LB grounded at f, with the model and so the skin-effect Rs taken at f."""
    q = spiral_model(spiral, stack, substrate, f=f, temp_c=temp_c, rtm2=rtm2).q()
    if not math.isfinite(q):
        raise ModelError(f"Q at {f:g} Hz, {temp_c:g} C reads {q}")
    return q


def self_resonance(spiral, stack, substrate, temp_c=T_NOMINAL_C, rtm2=1.0, f_limit=F_SEARCH_LIMIT):
    """The lowest frequency in Hz where the closed-form Q falls to zero, as the circular-inductor paper defines it.

    A geometric scan from F_SCAN_LOW to f_limit brackets the first sign change, and Brent's method then finds the
    zero to SRF_RTOL. A pair of crossings closer together than one scan step is not resolved.
    """
    if not (math.isfinite(f_limit) and f_limit > F_SCAN_LOW):
        raise ModelError(f"search limit {f_limit:g} Hz must be above {F_SCAN_LOW:g} Hz")

    def q(f):
        return q_at(spiral, stack, substrate, f, temp_c, rtm2)

    ratio = (f_limit / F_SCAN_LOW) ** (1 / (SCAN_POINTS - 1))
    low = F_SCAN_LOW
    q_low = q(low)
    if q_low <= 0:
        raise ModelError(f"Q is {q_low:.4g} at {low:g} Hz, so the spiral has no self-resonance above it")

    # SCAN
    for index in range(1, SCAN_POINTS):
        high = f_limit if index == SCAN_POINTS - 1 else F_SCAN_LOW * ratio ** index
        q_high = q(high)
        if q_high == 0:
            return high
        if q_high < 0:
            break
        low = high
    else:
        raise SearchLimitError(f"Q is still {q_high:.4g} at {f_limit:g} Hz, so the self-resonance lies above the "
                               f"search", f_limit)

    # BRENT
    root, result = brentq(q, low, high, xtol=SRF_RTOL * low, rtol=SRF_RTOL, maxiter=SRF_ITERATIONS,
                          full_output=True, disp=False)
    if not result.converged:
        raise ModelError(f"the self-resonance between {low:g} and {high:g} Hz did not converge "
                         f"in {SRF_ITERATIONS} steps ({result.flag})")
    return root
