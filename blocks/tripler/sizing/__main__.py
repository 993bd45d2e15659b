# -----------------------------------------------------------------------------
# __main__.py              Sizing report from the command line
# -----------------------------------------------------------------------------

import sys

from .report import main

sys.exit(main())
