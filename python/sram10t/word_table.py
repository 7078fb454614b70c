"""Seeded word tables for the macro's addressing run and random-word case."""
import random
from itertools import combinations

ROWS = 16
BITS = 16


def columns(words):
    """Each data bit's sequence of values over the rows, bit 0 first."""
    return [tuple((word >> bit) & 1 for word in words) for bit in range(BITS)]


def distinctness_faults(words):
    """Rows that hold one word, and bit columns that read alike over every row.

    A row that aliases another reads back the other's word only where the two words differ, and
    two swapped data bits or columns show only where their sequences over the rows differ.
    """
    faults = [f"rows {first} and {second} both hold {words[first]:04x}"
              for first, second in combinations(range(len(words)), 2) if words[first] == words[second]]
    sequences = columns(words)
    faults += [f"bits {first} and {second} read alike over the rows"
               for first, second in combinations(range(BITS), 2) if sequences[first] == sequences[second]]
    return faults


def random_words(seed):
    """Sixteen random words, drawn again until they meet both distinctness conditions."""
    generator = random.Random(seed)
    while True:
        words = [generator.getrandbits(BITS) for _ in range(ROWS)]
        if not distinctness_faults(words):
            return words


def two_orders(generator):
    """A write order and a different read order of all the rows."""
    writes = list(range(ROWS))
    generator.shuffle(writes)
    reads = list(writes)
    while reads in (writes, writes[::-1]):
        generator.shuffle(reads)
    return writes, reads


# OPERATION LISTS
# Each operation is (write, row, word); a read's word is the one it must return.
def addressing(seed):
    words = random_words(seed)
    writes, reads = two_orders(random.Random(seed + 1))
    return ([(True, row, words[row]) for row in writes] +
            [(False, row, words[row]) for row in reads])


def random_case(seed):
    """Shuffled writes with one row read straight after its write, then shuffled reads with one row read twice."""
    words = random_words(seed)
    generator = random.Random(seed + 1)
    writes, reads = two_orders(generator)
    read_back = generator.randrange(1, ROWS - 1)
    twice = generator.randrange(1, ROWS - 1)

    operations = []
    for index, row in enumerate(writes):
        operations.append((True, row, words[row]))
        if index == read_back:
            operations.append((False, row, words[row]))
    for index, row in enumerate(reads):
        operations.append((False, row, words[row]))
        if index == twice:
            operations.append((False, row, words[row]))
    return operations


def sequence_faults(operations):
    """Reads of a row not yet written, or whose word is not the row's last written word."""
    held, faults = {}, []
    for index, (write, row, word) in enumerate(operations):
        if write:
            held[row] = word
        elif held.get(row) != word:
            faults.append(f"operation {index}: read of row {row} expects {word:04x}")
    return faults


def written_words(operations):
    """Each row's last written word, in row order."""
    held = {}
    for write, row, word in operations:
        if write:
            held[row] = word
    return [held[row] for row in sorted(held)]
