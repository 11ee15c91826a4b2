"""1:4 deserializer"""
from collections import deque

BITS = 4


class DeserializerError(ValueError):
    pass


def pack(bits):
    """dsm word from four bits in time order: dsm[0] is the oldest and dsm[3] the newest."""
    bits = list(bits)
    if len(bits) != BITS or any(bit not in (0, 1) for bit in bits):
        raise DeserializerError(f"a word is {BITS} bits of 0 or 1, not {bits!r}")
    return sum(int(bit) << index for index, bit in enumerate(bits))


def unpack(word):
    """Four bits in time order from a dsm word."""
    if isinstance(word, bool) or not isinstance(word, int) or not 0 <= word < 1 << BITS:
        raise DeserializerError(f"a word is 0 to {(1 << BITS) - 1}, not {word!r}")
    return [(word >> index) & 1 for index in range(BITS)]


class Deserializer:
    """Hands a word to the logic latency clk4 cycles after its last bit was decided.

    The word register is loaded on the same clk4 edge at which the logic
    samples it, so the logic reads the word of the cycle before (latency 1).
    """

    def __init__(self, latency=1, fill=0b0101):
        if latency < 0:
            raise DeserializerError("latency must not be negative")
        self.words = deque([fill] * latency)

    def push(self, bits):
        """Take the four bits of one clk4 cycle and return the word the logic sees."""
        self.words.append(pack(bits))
        return self.words.popleft()

    def hold(self, word):
        """Put a dsm word in place of the one that the logic reads on the next clk4 edge."""
        if not self.words:
            raise DeserializerError("a deserializer without latency holds no word")
        unpack(word)
        self.words[0] = word
