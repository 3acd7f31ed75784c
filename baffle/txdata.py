from baffle import measure
from baffle.rate import UI

BITS_PER_WORD = 8
WORD_S = BITS_PER_WORD * UI


def prbs7(count, seed=0x7F):
    """PRBS7 bits as a list, first bit first."""
    try:
        return [int(bit) for bit in measure.prbs7(count, seed)]
    except measure.MeasureError as error:
        raise ValueError(str(error)) from error


def data_pwl(bits, first_edge, offset=1e-9, edge=40e-12, ui=UI):
    """Breakpoints (seconds, logic level) of d0..d7 that send bits through the tree.

    Word n holds bits 8n..8n+7 on d0..d7 and changes at first_edge + 8n UI + offset, where
    first_edge is the first rising edge of ckin after reset is released. Before that each input
    already holds its bit of word 0. At 2 Gb/s the tree takes the word on a falling edge of ck250
    near first_edge + 8n UI + 2.9 ns, and offsets from -0.5 to 2 ns pass at every corner.
    """
    bits = list(bits)
    if not bits or len(bits) % BITS_PER_WORD:
        raise ValueError("the bit list must fill whole words of 8")
    if any(bit not in (0, 1) for bit in bits):
        raise ValueError("bits are 0 or 1")
    spacing = BITS_PER_WORD * ui
    if not 0 < edge < spacing / 2 or not 0 <= offset < spacing - edge:
        raise ValueError("edge or offset out of range")
    words = [bits[start:start + BITS_PER_WORD] for start in range(0, len(bits), BITS_PER_WORD)]
    sources = []
    for k in range(BITS_PER_WORD):
        level = words[0][k]
        points = [(0.0, level)]
        for n, word in enumerate(words[1:], start=1):
            if word[k] != level:
                start = first_edge + n * spacing + offset
                points += [(start, level), (start + edge, word[k])]
                level = word[k]
        sources.append(points)
    return sources


def pwl_source(name, node, points, high="{vdd}"):
    """One SPICE PWL source line, logic 1 written as high."""
    values = " ".join(f"{time * 1e9:.4f}n {high if level else 0}" for time, level in points)
    return f"{name} {node} 0 PWL({values})"

