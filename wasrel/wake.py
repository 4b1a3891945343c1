"""Post script of the wake bench: the narrowest clk_raw pulse after power-down release."""

import sys

from wasrel.osc import wake_main

if __name__ == "__main__":
    sys.exit(wake_main())
