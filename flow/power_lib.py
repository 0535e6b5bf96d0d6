"""petac_sar: a Liberty copy whose pins keep only their state-dependent internal power.

Usage: python3 flow/power_lib.py KIT.lib OUT.lib

The kit's cells give an input pin its own internal power once for each
state (groups with 'when') and once more without a condition: the default
for a state that no condition covers. OpenSTA adds the default to the
state's own group, so a flip-flop's clock pin is charged twice on each
edge. The copy drops an input pin's unconditional group (no related pin)
wherever the pin has conditional ones, and changes nothing else. Output
arcs (with a related pin) are left alone: OpenSTA weighs those by state.
"""

import re
import sys

GROUP_START = re.compile(r"\b(\w+)\s*\(([^()]*)\)\s*\{")


def find_groups(text, start, end, name):
    """Spans (begin, end) of the groups NAME directly inside text[start:end]."""
    spans = []
    position = start
    while True:
        match = GROUP_START.search(text, position, end)
        if not match:
            return spans
        close = matching_brace(text, match.end() - 1)
        if match.group(1) == name:
            spans.append((match.start(), close + 1))
        position = close + 1


def matching_brace(text, open_index):
    depth = 0
    index = open_index
    in_string = False
    while index < len(text):
        char = text[index]
        if char == '"':
            in_string = not in_string
        elif not in_string:
            if char == "{":
                depth += 1
            elif char == "}":
                depth -= 1
                if depth == 0:
                    return index
        index += 1
    raise ValueError(f"unbalanced braces from offset {open_index}")


def attribute(group_text, name):
    """A simple attribute of a group, outside its subgroups, or None."""
    body = group_text[group_text.index("{") + 1:group_text.rindex("}")]
    depth = 0
    outer = []
    for char in body:
        if char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
        elif depth == 0:
            outer.append(char)
    match = re.search(rf"\b{name}\s*:\s*\"?([^\";]*)\"?\s*;", "".join(outer))
    return match.group(1).strip() if match else None


def redundant_defaults(text, pin_span):
    """Spans of the pin's unconditional internal_power groups without a
    related pin, where the pin has conditional ones."""
    begin, end = pin_span
    body_start = text.index("{", begin) + 1
    groups = find_groups(text, body_start, end - 1, "internal_power")
    by_related = {}
    for span in groups:
        group = text[span[0]:span[1]]
        related = attribute(group, "related_pin")
        conditional = attribute(group, "when") is not None
        by_related.setdefault(related, []).append((span, conditional))
    own = by_related.get(None, [])
    if not any(conditional for _, conditional in own):
        return []
    return [span for span, conditional in own if not conditional]


def strip_defaults(text):
    """The Liberty text without redundant default groups, and their count."""
    drops = []
    for library in find_groups(text, 0, len(text), "library"):
        lib_body = text.index("{", library[0]) + 1
        for cell in find_groups(text, lib_body, library[1] - 1, "cell"):
            cell_body = text.index("{", cell[0]) + 1
            for pin in find_groups(text, cell_body, cell[1] - 1, "pin"):
                drops += redundant_defaults(text, pin)
    if not find_groups(text, 0, len(text), "library"):
        raise ValueError("no library group")
    pieces = []
    position = 0
    for begin, end in sorted(drops):
        pieces.append(text[position:begin])
        position = end
    pieces.append(text[position:])
    return "".join(pieces), len(drops)


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 1
    try:
        with open(argv[1]) as source:
            text, dropped = strip_defaults(source.read())
    except (OSError, ValueError) as error:
        print(f"power_lib: {error}", file=sys.stderr)
        return 1
    if dropped == 0:
        print("power_lib: no default group to drop", file=sys.stderr)
        return 1
    with open(argv[2], "w") as out:
        out.write(text)
    print(f"power_lib: {dropped} default internal-power groups dropped")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
