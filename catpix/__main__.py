import sys

from catpix.cli import main

sys.exit(main())
