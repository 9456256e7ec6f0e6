"""SPICE cards and device terminals."""

import re

PRIMITIVE_TERMINALS = {
    "r": ["p", "n"], "c": ["p", "n"], "l": ["p", "n"],
    "v": ["p", "n"], "i": ["p", "n"], "f": ["p", "n"], "h": ["p", "n"], "b": ["p", "n"],
    "e": ["p", "n", "cp", "cn"], "g": ["p", "n", "cp", "cn"], "s": ["p", "n", "cp", "cn"],
    "w": ["p", "n"], "d": ["a", "k"], "m": ["d", "g", "s", "b"], "q": ["c", "b", "e"],
    "j": ["d", "g", "s"], "z": ["d", "g", "s"], "t": ["p1", "n1", "p2", "n2"],
}

KIT_TERMINALS = [
    (re.compile(r"sky130_fd_pr__[np]fet"), ["d", "g", "s", "b"]),
    (re.compile(r"sky130_fd_pr__res_(high|xhigh)_po"), ["r0", "r1", "b"]),
    (re.compile(r"sky130_fd_pr__res_generic"), ["t1", "t2", "b"]),
    (re.compile(r"sky130_fd_pr__cap_mim"), ["c0", "c1"]),
    (re.compile(r"sky130_fd_pr__cap_var"), ["c0", "c1", "b"]),
]


class NetlistError(ValueError):
    pass


def tokenize(line):
    """Split a card on blanks, keeping braces, brackets, quotes and parentheses whole."""
    line = re.sub(r"\s*=\s*", "=", line)
    tokens, current, depth, quote = [], "", 0, None
    for char in line:
        if quote:
            current += char
            if char == quote:
                quote = None
        elif char in "'\"":
            quote = char
            current += char
        elif char in "({[":
            depth += 1
            current += char
        elif char in ")}]":
            depth -= 1
            current += char
        elif char.isspace() and depth == 0:
            if current:
                tokens.append(current)
            current = ""
        else:
            current += char
    if depth != 0 or quote:
        raise NetlistError(f"unbalanced brackets or quotes in '{line}'")
    if current:
        tokens.append(current)
    return tokens


def strip_comment(line):
    if line.lstrip().startswith("*"):
        return ""
    line = re.split(r"\s[$;]|^[$;]|//", line, maxsplit=1)[0]
    return line.rstrip()


def join_cards(text, source):
    """Logical lines with continuations joined and comments dropped, with their line numbers."""
    cards = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = strip_comment(raw)
        if not line.strip():
            continue
        if line.lstrip().startswith("+"):
            if not cards:
                raise NetlistError(f"{source}:{number}: continuation with nothing to continue")
            cards[-1][1] += " " + line.lstrip()[1:]
        else:
            cards.append([number, line.strip()])
    return cards
