# ============================================================================
# formats.py -- number, table and TOML text of the studies
# ============================================================================

import json
import re


def shown(value, decimals):
    """A value with its decimals, never a negative zero."""
    text = f"{value:.{decimals}f}"
    return text[1:] if re.fullmatch(r"-[0.]+", text) else text


def markdown(heads, rows):
    """A markdown table of the heads and rows, every cell already text."""
    return ["| " + " | ".join(heads) + " |", "|" + "---|" * len(heads)] + ["| " + " | ".join(row) + " |" for row in rows]


class FormatError(ValueError):
    pass


def toml_value(value):
    """A value of a configuration as TOML text."""
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return f"{value:g}"
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    raise FormatError(f"the configuration holds {value!r}, which a study cannot copy")


def toml_table(header, table):
    """A TOML table with its keys aligned."""
    width = max(len(key) for key in table)
    return [header] + [f"{key.ljust(width)} = {toml_value(value)}" for key, value in table.items()] + [""]
