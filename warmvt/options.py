"""Command-line options"""

import argparse


class OptionError(ValueError):
    pass


class Parser(argparse.ArgumentParser):
    """argparse whose errors end in one line, without the usage text."""

    def error(self, message):
        command = self.prog.removeprefix("warmvt").strip()
        where = f"{command}: " if command else ""
        raise OptionError(f"{where}{message} (see `python -m {self.prog} --help`)")
