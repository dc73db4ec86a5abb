#!/usr/bin/env python3
"""The extracted core with self-heating off on every npn13G2, as in the schematic."""

import argparse
import re
import sys
from pathlib import Path

# Magic's netlist drops the instance parameters that no layer carries, so the kit's default
# selft=1 comes back. A unit dissipates about 0.1 uW, a millikelvin of self-heating, while its
# thermal node makes every operating point of the whole circuit minutes long.
NPN = re.compile(r"^(x\S+\s+(?:\S+\s+){4}npn13g2\b)(.*)$", re.IGNORECASE)
SELFT = re.compile(r"\s+selft\s*=\s*\S+", re.IGNORECASE)


class NetlistError(RuntimeError):
    pass


def without_self_heating(text):
    """Netlist text with selft=0 on every npn13G2 instance, and the count of those instances."""
    lines, count = [], 0
    for line in text.splitlines():
        match = NPN.match(line)
        if match:
            line = match.group(1) + SELFT.sub("", match.group(2)) + " selft=0"
            count += 1
        lines.append(line)
    if count == 0:
        raise NetlistError("no npn13G2 instance in the netlist")
    return "\n".join(lines) + "\n", count


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", type=Path)
    parser.add_argument("output", type=Path)
    options = parser.parse_args(arguments)
    try:
        text, count = without_self_heating(options.source.read_text())
    except (OSError, NetlistError) as error:
        print(f"extracted: {error}", file=sys.stderr)
        return 1
    options.output.parent.mkdir(parents=True, exist_ok=True)
    options.output.write_text(text)
    print(f"npn13g2 without self-heating = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
