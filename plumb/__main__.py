# python -m plumb

import sys

from .cli import main

sys.exit(main())
