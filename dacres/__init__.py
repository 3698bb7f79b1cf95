"""Sizing and views of redundant current-steering DAC cores on IHP SG13G2."""

import tomllib
from pathlib import Path


class DacresError(Exception):
    """A failure that the user can act on: a bad input, a missing tool or a failed run."""


def read_toml(path, what):
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise DacresError(f"{path}: no such {what}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DacresError(f"{path}: cannot read the {what} ({error})") from None
    except tomllib.TOMLDecodeError as error:
        raise DacresError(f"{path}: not valid TOML ({error})") from None
