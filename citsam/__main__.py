import sys

from citsam.cli import main

sys.exit(main())
