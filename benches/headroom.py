"""Smallest headroom of the pair, from the per-device figures that pair_op.sp prints."""
import os
import re
import sys

DEVICES = ("mp1", "mp2", "mn1", "mn2", "mrp", "mrn", "mrr", "ma", "mb", "mq", "mk")
LINE = re.compile(r"^\s*head_(\w+?)_mv\s*=\s*(\S+)\s*$")


def smallest(text):
    found = {}
    for line in text.splitlines():
        if not line.lstrip().startswith("head_"):
            continue
        match = LINE.match(line)
        if not match:
            raise ValueError(f"unparsed headroom line: {line.strip()}")
        device, value = match.groups()
        if device not in DEVICES:
            raise ValueError(f"unknown device in headroom line: {line.strip()}")
        if device in found:
            raise ValueError(f"headroom of {device} printed twice")
        try:
            found[device] = float(value)
        except ValueError:
            raise ValueError(f"headroom of {device} is not a number: {value}") from None
    missing = [device for device in DEVICES if device not in found]
    if missing:
        raise ValueError("no headroom for " + " ".join(missing))
    device = min(found, key=found.get)
    return found[device], device


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("headroom: SIGNOFF_DIR is not set")
    path = os.path.join(folder, "run.log")
    try:
        text = open(path).read()
    except OSError as error:
        sys.exit(f"headroom: cannot read {path}: {error}")
    try:
        value, device = smallest(text)
    except ValueError as error:
        sys.exit(f"headroom: {error}")
    print(f"head_min_mv = {value:.6g}")
    print(f"head_min_device = {DEVICES.index(device) + 1}")


if __name__ == "__main__":
    main()
