def logical_lines(path):
    """Lines of a SPICE file without comments, with continuation lines joined."""
    lines = []
    for raw in open(path):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines
