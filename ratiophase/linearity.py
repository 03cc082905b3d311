"""Linearity command bench: the DNL deck on the drawn array's extraction."""

import sys

from ratiophase import decks, phase, readout

DECK = "benches/dnl.sp"
GRID_START_PS = 1025.0


def main():
    try:
        signoff = decks.environment()
        lines = decks.build_deck(signoff["header"], signoff["netlist"], DECK)
        decks.simulate(lines, signoff["dir"], "dnl_deck")
    except (OSError, decks.DeckError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1

    return readout.main(["dnl", "--run", signoff["dir"], "--vdd", str(signoff["vdd"]),
                         "--grid-start-ps", str(GRID_START_PS)])


if __name__ == "__main__":
    sys.exit(main())
