"""1:4 deserializer words"""

BITS = 4


class DeserializerError(ValueError):
    pass


def pack(bits):
    """dsm word from four bits in time order: dsm[0] is the oldest and dsm[3] the newest.

    ldv_des4 hands the logic, at each clk4 edge, the decisions of the 2nd to 5th
    comparator clocks before that edge, not the four decided since the edge before.
    model.loop.Handover builds its words that way from the model's steps.
    """
    bits = list(bits)
    if len(bits) != BITS or any(bit not in (0, 1) for bit in bits):
        raise DeserializerError(f"a word is {BITS} bits of 0 or 1, not {bits!r}")
    return sum(int(bit) << index for index, bit in enumerate(bits))


def unpack(word):
    """Four bits in time order from a dsm word."""
    if isinstance(word, bool) or not isinstance(word, int) or not 0 <= word < 1 << BITS:
        raise DeserializerError(f"a word is 0 to {(1 << BITS) - 1}, not {word!r}")
    return [(word >> index) & 1 for index in range(BITS)]
