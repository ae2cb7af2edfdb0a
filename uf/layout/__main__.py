"""Layout generator command line."""
import sys

from uf.layout import main

sys.exit(main(sys.argv[1:]))
