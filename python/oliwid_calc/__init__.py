# ---------------------------------------------------------------------------
# __init__.py   Trim calculator of the Oliwid bias generator
# ---------------------------------------------------------------------------

from .law import (
    BITS,
    DESIGN_FILE,
    KEYS,
    LAST_CODE,
    CalcError,
    ConstantsError,
    RangeError,
    check_constants,
    code_bits,
    current_ratios,
    load_constants,
    reading_limits,
    resistance,
    trim_code,
)
from .cli import main, parse_current

__all__ = [
    "BITS", "DESIGN_FILE", "KEYS", "LAST_CODE",
    "CalcError", "ConstantsError", "RangeError",
    "check_constants", "code_bits", "current_ratios", "load_constants",
    "reading_limits", "resistance", "trim_code",
    "main", "parse_current",
]
