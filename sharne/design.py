"""The drawn design, in units of one cap_mim_m3_1 (W = L = 5 um).

    a = +-n/48 for n bank units: C2a = n units = 2|a| Cf1 with Cf1 = 24 units, and the comparator's
    sum takes n units of v1 against Cq = 48 units of v2.
    k = Cin/Cf1 = 2/24.
These are the intended ratios. The ntf bench reads the drawn ones from the netlist itself.
"""
import math

CF1 = 24
CQ = 2 * CF1
CIN = 2
K = CIN / CF1
GROUPS = (1, 10, 11, 9, 8)   # group 0 always on; groups 1..4 follow T0..T3
CODES = range(9)
FS = 2e6


def check_code(code):
    if not isinstance(code, int) or isinstance(code, bool) or code not in CODES:
        raise ValueError(f"CODE must be an integer 0..8, not {code!r}")
    return code


def bank_units(code):
    """n, the bank units switched in at CODE: the thermometer of |CODE - 4| over the groups."""
    return sum(GROUPS[: abs(check_code(code) - 4) + 1])


def sign(code):
    """+1 through Sa+ (CODE 4..8), -1 through Sa- (CODE 0..3)."""
    return 1 if check_code(code) >= 4 else -1


def a_drawn(code):
    return sign(code) * bank_units(code) / (2 * CF1)


def centre(a):
    """Notch centre as a fraction of fs: cos(2 pi f0/fs) = -a."""
    if not -1 < a < 1:
        raise ValueError(f"a = {a} has no centre inside (0, fs/2)")
    return math.acos(-a) / (2 * math.pi)
