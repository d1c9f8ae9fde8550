import sys

from rift_check.cli import main

sys.exit(main())
