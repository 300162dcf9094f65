import sys

from uvera.cli import main

sys.exit(main())
