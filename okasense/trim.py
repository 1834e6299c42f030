import math

MIDDLE_CODE = 16
TRIM_TEMPERATURE = 27.0

# Offset change per code step that the production trim assumes: the model's
# code_step_mv at tt, 27 C (benches/model/amplifier.sp), which trimrange matches.
NOMINAL_CODE_STEP_MV = 0.906


def pick_code(offset_mv, code_step_mv, middle=MIDDLE_CODE, lowest=0, highest=31):
    """Trim code that cancels the offset read at the middle code.

    code_step_mv is the signed change of the read offset for one code step
    upward, taken from the model.
    """
    if not math.isfinite(offset_mv):
        raise ValueError(f"offset is {offset_mv}")
    if not math.isfinite(code_step_mv) or code_step_mv == 0:
        raise ValueError(f"code step is {code_step_mv}")

    # Round half up, so a tie does not depend on the parity of the code.
    code = math.floor(middle - offset_mv / code_step_mv + 0.5)
    return min(max(code, lowest), highest)


def trim_span(offset_at_lowest, offset_at_middle, offset_at_highest):
    """Magnitudes of the offset change from the middle code to the highest and to the lowest code (mV)."""
    span_up_mv = abs(offset_at_highest - offset_at_middle)
    span_down_mv = abs(offset_at_middle - offset_at_lowest)
    return span_up_mv, span_down_mv
