"""Entry point for python -m rhips."""

import sys

from rhips.cli import main

sys.exit(main())
