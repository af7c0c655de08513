# ---------------------------------------------------------------------------
# __init__.py   Trim calculator of the Oliwid bias generator
# ---------------------------------------------------------------------------

from .law import (
    BANK_KEYS,
    BITS,
    DESIGN_FILE,
    KEYS,
    LAST_CODE,
    CalcError,
    ConstantsError,
    RangeError,
    bank_share,
    check_constants,
    code_bits,
    current_ratios,
    load_constants,
    reading_limits,
    resistance,
    stretch,
    trim_code,
)
from .cli import main, parse_current

__all__ = [
    "BANK_KEYS", "BITS", "DESIGN_FILE", "KEYS", "LAST_CODE",
    "CalcError", "ConstantsError", "RangeError",
    "bank_share", "check_constants", "code_bits", "current_ratios", "load_constants",
    "reading_limits", "resistance", "stretch", "trim_code",
    "main", "parse_current",
]
