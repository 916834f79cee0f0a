# ------------------------------------------------------------------------------
# link.py                     link figures from one lane waveform
# ------------------------------------------------------------------------------

import sys

from .eye import format_figures, measure_link
from .options import fail, parser, settings
from .rail import format_rail, rail_extremes
from .tables import read_symbols, read_wave

TOOL = "lanemeas.link"


def main(argv=None):
    arguments = parser("Eyes, symbol errors and energy of one lane run.", True).parse_args(argv)
    rail_columns = list(arguments.rail_cols or [])
    try:
        wave = read_wave(arguments.wave,
                         [arguments.y_col, arguments.x_col, arguments.supply_col, *rail_columns])
        sent = read_symbols(arguments.sent)
        options = settings(arguments)
        figures, eye = measure_link(wave, sent, arguments.y_col, arguments.x_col,
                                    arguments.supply_col, arguments.vdd, arguments.t_first,
                                    arguments.supply_sign, options)
        lines = format_figures(figures)

        # rail over the same symbols as the energy
        if rail_columns:
            start = arguments.t_first + eye.first * options.ui
            stop = arguments.t_first + (eye.first + eye.count) * options.ui
            lines += format_rail(rail_extremes(wave, *rail_columns, start, stop))
    except Exception as error:
        return fail(TOOL, error)

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
