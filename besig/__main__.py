import sys

from besig.cli import main

sys.exit(main())
