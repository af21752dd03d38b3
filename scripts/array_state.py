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


def initial_conditions(words, prefix, vdd="{vdd}"):
    """.ic lines that hold Q and QB of every cell at the given words."""
    lines = []
    for row, word in enumerate(words):
        pairs = []
        for column in range(BITS):
            high = (word >> column) & 1
            cell = f"{prefix}.xr{row}c{column}"
            q, qb = (vdd, "0") if high else ("0", vdd)
            pairs.append(f"v({cell}.q)={q} v({cell}.qb)={qb}")
        for start in range(0, BITS, 4):
            lines.append(".ic " + " ".join(pairs[start:start + 4]))
    return "\n".join(lines) + "\n"

