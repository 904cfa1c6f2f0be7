import sys

from gazelle5.cli import main

sys.exit(main())
