"""Entry point for python -m idras."""

import sys

from idras.cli import main

sys.exit(main())
