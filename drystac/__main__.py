import sys

from drystac.cli import main

sys.exit(main())
