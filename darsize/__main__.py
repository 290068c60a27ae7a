# ------------------------------------------------------------------
# __main__.py  python -m darsize
# ------------------------------------------------------------------

import sys

from darsize.cli import main

sys.exit(main())
