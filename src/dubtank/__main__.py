import sys

from dubtank.cli import main

sys.exit(main())
