import sys

from niltra.cli import main

sys.exit(main())
