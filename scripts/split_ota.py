#!/usr/bin/env python3
"""Copy of the OTA with each common-mode control node split for loop breaking."""

import re
import sys
from pathlib import Path


def split(text):
    """Rename ota to ota_split and split vctl1 and vctl2 into gate and sense sides."""
    start = text.index(".subckt ota ")
    end = text.index(".ends ota")
    body = text[start:end]
    body = body.replace(".subckt ota ", ".subckt ota_split vctl1g vctl1s vctl2g vctl2s ", 1)
    # Split each control node between the stage that it drives and the loop that senses it
    edits = [(r"(xstage1 [^\n]*?) vctl1 ", r"\1 vctl1g "),
             (r"(xcmfb1 [^\n]*?) vctl1 ", r"\1 vctl1s "),
             (r"(xstage2 (?:[^\n]|\n\+)*?) vctl2 ", r"\1 vctl2g "),
             (r"(xcmfb2 [^\n]*?) vctl2 ", r"\1 vctl2s "),
             (r"(cw_vctl1 )vctl1 ", r"\1vctl1g "),
             (r"(cw_vctl2 )vctl2 ", r"\1vctl2g ")]
    for pattern, replacement in edits:
        body, count = re.subn(pattern, replacement, body)
        if count != 1:
            raise SystemExit(f"split_ota: '{pattern}' matched {count} times, the OTA has changed")
    if re.search(r"\svctl[12]\s", body):
        raise SystemExit("split_ota: a control node is left unsplit")
    return body + ".ends ota_split\n"


def children(path):
    """Text of every file that the OTA includes, so the copy stands alone."""
    text = ""
    for name in re.findall(r"^\.include\s+(\S+)", Path(path).read_text(), re.M):
        text += Path(path).parent.joinpath(name).read_text() + "\n"
    return text


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: split_ota.py ota.spice OUT.spice")
    source, out = sys.argv[1:]
    text = "* OTA split at its control nodes, written by scripts/split_ota.py\n"
    Path(out).write_text(text + children(source) + split(Path(source).read_text()))
    print(f"split_ota: wrote {out}")


if __name__ == "__main__":
    main()
