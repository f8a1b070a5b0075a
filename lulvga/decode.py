"""Gain code to stage switches, as the sequencer decodes it."""

CODE_BITS = 6
CODE_MAX = 42
COARSE_DB = 21
FINE_TAPS = 22

# offset-loop lines of the coarse and fine stages, in port order; low at rest
LOOP_LINES = ("miller_low_c", "loop_bypass_c", "miller_low_f", "loop_bypass_f")


def switches(code):
    """Return (coarse_hi, fine tap) for a 6-bit code. Codes above 42 act as 42."""
    if not 0 <= code < 2**CODE_BITS:
        raise ValueError(f"code {code} is not a {CODE_BITS}-bit value")
    setting = min(code, CODE_MAX)
    coarse_hi = int(setting >= COARSE_DB)
    return coarse_hi, setting - COARSE_DB * coarse_hi


def levels(code):
    """Logic level of every switch line for a code, in port order."""
    coarse_hi, tap = switches(code)
    fine_sel = [int(index == tap) for index in range(FINE_TAPS)]
    return {"coarse_hi": coarse_hi, **{f"fine_sel{index}": bit for index, bit in enumerate(fine_sel)}}
