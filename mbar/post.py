"""What the benches' post scripts share: a run that gives no figure exits non-zero."""

import sys

from mbar.measure import MeasureError


def run(main, bench):
    """Call main(); on MeasureError say why on stderr and exit 1, so the run is no figure."""
    try:
        main()
    except MeasureError as error:
        print(f"{bench}: the run is no figure: {error}", file=sys.stderr)
        sys.exit(1)
