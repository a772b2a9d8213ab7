"""The extracted array in the whole macro: both patterns on the first, last and two middle words."""

from pathlib import Path

from wenkeep import macro, spice, trim
from wenkeep.stimulus import Cycle, array_state, checkerboard

ADDRESSES = (0, 7, 8, 15)


def cycles():
    """The checkerboard over its inverse, read back, then the inverse over it, read back."""
    run = []
    for inverse in (False, True):
        run += [Cycle(write=True, address=address, data=checkerboard(address, inverse)) for address in ADDRESSES]
        run += [Cycle(write=False, address=address) for address in ADDRESSES]
    return run


def main():
    folder = Path(spice.environment("SIGNOFF_DIR"))
    if not spice.extracted_array():
        raise spice.SimulationError("signoff gave no extracted wk_array")
    vdd = spice.corner_vdd()
    found, _, _ = trim.search(folder)
    code = min(found, trim.CODES[-1])
    run = cycles()
    words = [checkerboard(address, inverse=True) for address in range(macro.WORDS)]

    guess = macro.periphery_levels(macro.circuit(run, vdd, code), folder)
    start = array_state(words, vdd, spice.array_separator()) + "\n" + guess
    raw = spice.run(macro.deck("extracted array pattern", run, vdd, code, start), folder, "pattern")
    macro.check_start(raw, words, vdd)
    data_errors, rows, access = macro.checked(raw, run, words, vdd)

    macro.report(found, data_errors, rows, access)
    return 0


if __name__ == "__main__":
    spice.bench(main, "array pattern")
