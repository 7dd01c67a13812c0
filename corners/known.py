#!/usr/bin/env python3
# Corner check before signoff sim
import os
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MAX_DEPTH = 8


def config_corners(path, depth=0):
    """Corner names of a configuration and of every file it includes, in order."""
    if depth > MAX_DEPTH:
        raise ValueError(f"{path}: includes nest deeper than {MAX_DEPTH}")
    try:
        with open(os.path.join(ROOT, path), "rb") as handle:
            config = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"cannot read {path}: {error}") from None

    # included files first, as signoff adds them up
    included = config.get("include", [])
    if isinstance(included, str):
        included = [included]
    names = []
    for name in included:
        names += config_corners(name, depth + 1)

    for corner in config.get("corner", []):
        if not isinstance(corner, dict) or "name" not in corner:
            raise ValueError(f"{path}: a corner without a name")
        names.append(corner["name"])
    return names


def check(path, corner):
    names = config_corners(path)
    if not names:
        raise ValueError(f"{path} names no corner")
    if corner not in names:
        raise ValueError(f"there is no corner {corner!r} in {path}; it runs at {', '.join(names)}")
    return names


def main(arguments):
    if len(arguments) != 2:
        print("usage: corners/known.py CONFIG CORNER", file=sys.stderr)
        return 2
    try:
        check(*arguments)
    except ValueError as error:
        print(f"make: {error}", file=sys.stderr)
        return 2
    print(f"corner {arguments[1]} is one of {arguments[0]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
