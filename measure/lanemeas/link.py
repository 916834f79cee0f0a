# ------------------------------------------------------------------------------
# link.py                     link figures from one lane waveform
# ------------------------------------------------------------------------------

import sys

from .eye import format_figures, measure_link
from .options import fail, parser, settings
from .tables import read_symbols, read_wave

TOOL = "lanemeas.link"


def main(argv=None):
    arguments = parser("Eyes, symbol errors and energy of one lane run.", True).parse_args(argv)
    try:
        wave = read_wave(arguments.wave, [arguments.y_col, arguments.x_col, arguments.supply_col])
        sent = read_symbols(arguments.sent)
        figures, _ = measure_link(wave, sent, arguments.y_col, arguments.x_col,
                                  arguments.supply_col, arguments.vdd, arguments.t_first,
                                  arguments.supply_sign, settings(arguments))
        lines = format_figures(figures)
    except Exception as error:
        return fail(TOOL, error)

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
