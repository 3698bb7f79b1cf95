"""Sizing and views of redundant current-steering DAC cores on IHP SG13G2."""

import json
import os
import tomllib
from pathlib import Path


class DacresError(Exception):
    """A failure that the user can act on: a bad input, a missing tool or a failed run."""


def read_text(path, what):
    path = Path(path)
    try:
        return path.read_text()
    except FileNotFoundError:
        raise DacresError(f"{path}: no such {what}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DacresError(f"{path}: cannot read the {what} ({error})") from None


def read_toml(path, what):
    text = read_text(path, what)
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise DacresError(f"{path}: not valid TOML ({error})") from None


def read_json(path, what, maker):
    """A JSON file that holds a table, or a DacresError that names the make target that writes it."""
    path = Path(path)
    try:
        record = json.loads(path.read_text())
    except FileNotFoundError:
        raise DacresError(f"{path}: no such file ({maker} writes it)") from None
    except (OSError, ValueError) as error:
        raise DacresError(f"{path}: cannot read the {what} ({error})") from None
    if not isinstance(record, dict):
        raise DacresError(f"{path}: the {what} is not a table")
    return record


def write_json(record, path, reader, what):
    """Write record as JSON, and put it in place only when reader() takes it back whole."""
    path = Path(path)
    partial = path.with_name(path.name + ".partial")
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        partial.write_text(json.dumps(record, indent=1) + "\n")
        try:
            reader(partial)
        except DacresError:
            partial.unlink()
            raise
        os.replace(partial, path)
    except OSError as error:
        raise DacresError(f"{path}: cannot write the {what} ({error})") from None
