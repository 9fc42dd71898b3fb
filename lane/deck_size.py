"""Device count of a flattened deck"""
import re


def logical_lines(text):
    """Lines of a SPICE text with continuations joined and comments dropped."""
    lines = []
    for line in text.split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    return lines


def instance_cell(words):
    """The subcircuit named on an X line: the last word that is not a parameter."""
    names = [word for word in words[1:] if "=" not in word]
    if len(names) < 2:
        raise ValueError(f"instance without a subcircuit: {' '.join(words)}")
    return names[-1].lower()


def count_devices(*texts):
    """FinFETs (N lines) in the top level of the last text, every instance expanded through all texts."""
    cells, top = {}, {"devices": 0, "instances": []}
    for index, text in enumerate(texts):
        current = None
        for line in logical_lines(text):
            words = re.sub(r"\s*=\s*", "=", line).split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = cells.setdefault(words[1].lower(), {"devices": 0, "instances": []})
                current.update(devices=0, instances=[])
            elif keyword.startswith(".ends"):
                current = None
            else:
                target = current if current is not None else (top if index == len(texts) - 1 else None)
                if target is None:
                    continue
                if keyword[0] == "n":
                    target["devices"] += 1
                elif keyword[0] == "x":
                    target["instances"].append(instance_cell(words))

    def expand(cell, depth):
        if depth > 20:
            raise ValueError("subcircuits nest deeper than 20 levels")
        total = cell["devices"]
        for name in cell["instances"]:
            if name not in cells:
                raise ValueError(f"no subcircuit {name}")
            total += expand(cells[name], depth + 1)
        return total

    return expand(top, 0)
