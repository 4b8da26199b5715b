"""Reading a hand-written SPICE subcircuit: its ports and its instances"""

import re


class NetlistError(Exception):
    pass


def logical_lines(text):
    # join '+' continuations, drop comments and blank lines
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError("continuation before any line")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuit(text, name):
    """Ports and instances (name -> (nodes, model)) of one .subckt"""
    ports, instances, inside = None, {}, False
    for line in logical_lines(text):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt" and words[1].lower() == name:
            ports, inside = [w.lower() for w in words[2:] if "=" not in w], True
        elif key == ".ends" and inside:
            return ports, instances
        elif inside and key.startswith("x"):
            nodes = [w.lower() for w in words[1:] if "=" not in w]
            instances[key] = (nodes[:-1], nodes[-1])
    raise NetlistError(f"no complete .subckt {name}")


def tap_index(node):
    match = re.fullmatch(r"t(\d+)", node)
    if not match:
        raise NetlistError(f"{node} is not a ladder tap")
    return int(match.group(1))
