"""Bench post-processing support."""

import contextlib
import sys


@contextlib.contextmanager
def exit_on_error(bench):
    """Report a ValueError on stderr under the bench name and exit with status 1."""
    try:
        yield
    except ValueError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        sys.exit(1)
