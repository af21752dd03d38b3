"""Initial conditions that set the words of the array in a block bench."""

WORDS = 16
BITS = 16


def parse_words(text):
    """Sixteen 16-bit hex words, one a row, from a line such as 'rows 0000*15 ffff'."""
    words = []
    for item in text.split():
        value, _, count = item.partition("*")
        repeat = int(count) if count else 1
        if len(value) != 4 or any(c not in "0123456789abcdefABCDEF" for c in value) or repeat < 1:
            raise ValueError(f"cannot read word {item!r}")
        words += [int(value, 16)] * repeat
    if len(words) != WORDS:
        raise ValueError(f"{len(words)} words given, {WORDS} needed")
    return words


def initial_conditions(words, prefix, vdd="{vdd}", rerun=None):
    """.ic lines that hold Q and QB of every cell at the given words.

    With rerun words, a cell that differs between the two takes its level from
    the deck's parameter rerun (0 for the first words, 1 for the rerun's), so
    that alterparam and reset start the array again from the second state."""
    supply = vdd.strip("{}")
    levels = {(1, 1): (vdd, "0"), (0, 0): ("0", vdd),
              (0, 1): (f"{{{supply}*rerun}}", f"{{{supply}*(1-rerun)}}"),
              (1, 0): (f"{{{supply}*(1-rerun)}}", f"{{{supply}*rerun}}")}
    lines = []
    for row, word in enumerate(words):
        second = word if rerun is None else rerun[row]
        pairs = []
        for column in range(BITS):
            q, qb = levels[(word >> column) & 1, (second >> column) & 1]
            cell = f"{prefix}.xr{row}c{column}"
            pairs.append(f"v({cell}.q)={q} v({cell}.qb)={qb}")
        for start in range(0, BITS, 4):
            lines.append(".ic " + " ".join(pairs[start:start + 4]))
    return "\n".join(lines) + "\n"
