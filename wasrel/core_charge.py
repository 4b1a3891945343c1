"""Post script of the core bench: the charge into each ramp in the 200 ps after its switch closes."""

import sys

from wasrel.osc import core_main

if __name__ == "__main__":
    sys.exit(core_main())
