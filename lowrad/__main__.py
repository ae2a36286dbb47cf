import sys

from lowrad.cli import main

sys.exit(main())
