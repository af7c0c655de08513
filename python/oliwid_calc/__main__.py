# ---------------------------------------------------------------------------
# __main__.py   Command-line entry of the Oliwid trim calculator
# ---------------------------------------------------------------------------

import sys

from .cli import main

sys.exit(main())
