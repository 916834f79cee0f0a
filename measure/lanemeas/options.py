# ------------------------------------------------------------------------------
# options.py                  command-line options shared by the tools
# ------------------------------------------------------------------------------

import argparse
import sys

from .eye import Settings
from .tables import MeasurementError


def parser(description, supply_required):
    options = argparse.ArgumentParser(description=description)
    options.add_argument("--wave", required=True, help="ngspice wrdata table")
    options.add_argument("--sent", required=True, help="sent level indices, one a line")
    options.add_argument("--y-col", required=True, help="far-end column to measure")
    options.add_argument("--x-col", required=supply_required, help="column before compression")
    options.add_argument("--supply-col", required=supply_required, help="IP supply current column")
    options.add_argument("--vdd", type=float, required=supply_required, help="IP supply in volts")
    options.add_argument("--t-first", type=float, required=True,
                         help="launch time of the first symbol in seconds")
    options.add_argument("--first", type=int, default=23, help="index of the first compared symbol")
    options.add_argument("--count", type=int, help="symbols to compare (default all that fit)")
    options.add_argument("--ui", type=float, default=500e-12, help="unit interval in seconds")
    options.add_argument("--supply-sign", type=int, choices=(-1, 1), default=-1,
                         help="sign that makes the supply current positive when drawn")
    options.add_argument("--points-per-ui", type=int, default=64)
    options.add_argument("--delay-min", type=float, default=0.0, help="search start in UI")
    options.add_argument("--delay-max", type=float, default=40.0, help="search end in UI")
    options.add_argument("--rail-cols", nargs=2, metavar=("VDD_COL", "VSS_COL"),
                         help="IP rail columns; prints rail_min_v and rail_max_v")
    return options


def settings(arguments):
    if arguments.points_per_ui < 4 or arguments.points_per_ui % 2:
        raise MeasurementError("points per UI must be an even number of at least 4")
    if not arguments.ui > 0:
        raise MeasurementError("unit interval must be positive")
    if arguments.delay_max < arguments.delay_min:
        raise MeasurementError("delay search range is empty")
    return Settings(ui=arguments.ui, points_per_ui=arguments.points_per_ui,
                    first=arguments.first, count=arguments.count,
                    delay_min_ui=arguments.delay_min, delay_max_ui=arguments.delay_max)


def fail(tool, error):
    # Messages are printed with no equals sign, so that no error line can
    # ever be read as a judged figure.
    message = str(error).replace("=", ":")
    print(f"{tool}: error: {message}", file=sys.stderr)
    return 1
