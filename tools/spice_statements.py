"""Logical lines of a SPICE netlist."""


def statements(text):
    """Lines with continuations joined, comment lines dropped and trailing `$` comments cut."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines
