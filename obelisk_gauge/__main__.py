"""Entry point for python -m obelisk_gauge."""

import sys

from .cli import main

sys.exit(main())
