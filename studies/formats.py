# ============================================================================
# formats.py -- number and table text of the studies
# ============================================================================

import re


def shown(value, decimals):
    """A value with its decimals, never a negative zero."""
    text = f"{value:.{decimals}f}"
    return text[1:] if re.fullmatch(r"-[0.]+", text) else text


def markdown(heads, rows):
    """A markdown table of the heads and rows, every cell already text."""
    return ["| " + " | ".join(heads) + " |", "|" + "---|" * len(heads)] + ["| " + " | ".join(row) + " |" for row in rows]
