#!/usr/bin/env python3
"""Icarus search and mode test of arrayramp_ctrl."""

import sys

from logic_reset import Bench, command


def main(arguments=None):
    return command(__doc__, [Bench("bench", "search_tb.sv", "failures", False)], arguments)


if __name__ == "__main__":
    sys.exit(main())
