import argparse
import sys
from pathlib import Path

LFSR_BITS = 16
LFSR_SEED = 0xACE1
LFSR_TAPS = (15, 14, 12, 3)
COUNT_BITS = 12


def reset_state():
    return LFSR_SEED, 0


def step(state):
    lfsr, count = state
    feedback = 0
    for tap in LFSR_TAPS:
        feedback ^= (lfsr >> tap) & 1
    lfsr = ((lfsr << 1) | feedback) & ((1 << LFSR_BITS) - 1)
    count = (count + 1) & ((1 << COUNT_BITS) - 1)
    return lfsr, count


def fold(value, width, bits):
    folded = 0
    for shift in range(0, bits, width):
        folded ^= (value >> shift) & ((1 << width) - 1)
    return folded


def outputs(state):
    lfsr, count = state
    return fold(lfsr, 4, LFSR_BITS) | (fold(count, 4, COUNT_BITS) << 4)


def states(cycles):
    state = reset_state()
    result = []
    for _ in range(cycles):
        result.append(state)
        state = step(state)
    return result


def sequence(cycles):
    """Output word held before each rising clock edge after reset; entry 0 is the reset value."""
    return [outputs(state) for state in states(cycles)]


def write_hex(path, cycles):
    Path(path).write_text("".join(f"{word:02x}\n" for word in sequence(cycles)))


def main(argv=None):
    parser = argparse.ArgumentParser(description="expected logic_load outputs after reset")
    parser.add_argument("cycles", type=int)
    parser.add_argument("output", nargs="?", help="hex file for the reset test; stdout if absent")
    args = parser.parse_args(argv)
    if args.cycles < 1:
        parser.error("cycles must be at least 1")
    if args.output:
        Path(args.output).parent.mkdir(parents=True, exist_ok=True)
        write_hex(args.output, args.cycles)
    else:
        sys.stdout.write("".join(f"{word:02x}\n" for word in sequence(args.cycles)))


if __name__ == "__main__":
    main()
