#!/usr/bin/env python3
"""Icarus logic bench: the reset test of arrayramp_ctrl, then its channel testbench around the model."""

import sys

from logic_reset import Bench, command

BENCHES = [
    Bench("reset-bench", "reset_tb.sv", "reset_unknowns", False),
    Bench("channel-bench", "channel_tb.sv", "failures", True),
]


def main(arguments=None):
    return command(__doc__, BENCHES, arguments)


if __name__ == "__main__":
    sys.exit(main())
