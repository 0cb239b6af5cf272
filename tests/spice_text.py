# SPICE text helpers for the deck tests


def statements(text):
    # join continuation lines, drop comments and blank lines
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    return lines
