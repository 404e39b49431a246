"""Run the monodel command."""

import sys

from monodel.cli import main

sys.exit(main())
